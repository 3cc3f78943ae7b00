No regulation at sf_cold
========================

Seen in the startup testbench at sf_cold (`signoff sim`, one corner,
schematic). VOUT rose to 2.02 V at 2 us and levelled off at 2.58 to 2.60 V
from 5 us to the end of the run at 18.5 us, below the trip point of about
3.10 V that the trip_point testbench gives at this corner. TRIP never rose
after the pulse at enable (0.365 to 0.526 us), so the run has no TRIP cycle
and gave no figures: the rows function_corners, startup_time and
first_trip_vout were not measured at sf_cold.

Cause. Not probed yet. The likely one is that the two stages, run from
1.62 V at -40 C with slow PMOS and fast NMOS, deliver too little to lift VOUT
beyond 2.6 V against the load of the sense path and the output clamp.

Fix. Not made yet: the pump cells are being changed. The rows stand on the
pending list for sf_cold.
