No regulation at sf_cold
========================

Seen in the startup testbench at sf_cold (`signoff sim`, one corner,
schematic). VOUT rose to 2.02 V at 2 us and levelled off at 2.58 to 2.60 V
from 5 us to the end of the run at 18.5 us, below the trip point of about
3.10 V that the trip_point testbench gives at this corner. TRIP never rose
after the pulse at enable (0.365 to 0.526 us), so the run has no TRIP cycle
and gave no figures: the rows function_corners, startup_time and
first_trip_vout were not measured at sf_cold.

Cause. The two pump stages delivered too little at this corner. The clock
driver's gate phases raced the pump stage's kicked nodes, so each PMOS
switch gate came back late and undid part of every transfer, and the level
shifters drew their charge from the pumped outputs. The two failure notes
"Pump stall at sf_cold: gate phases racing their kicked nodes" and "Pump
weak near 3.3 V: switch gates fed from the pumped outputs" give the probes.

Fix. Gate phases from cross-coupled NAND pairs, PMOS switches of W=4, the
lower stage's shifter pull-ups at 0.42/1 and 0.61 pF flying capacitors, as
those two notes describe. The startup and regulation waveforms of a whole
`signoff run` with the extracted core (before the speed-up capacitor across
R_s), read by measure.startup and measure.regulation, then gave at sf_cold a
start-up
of 3.196 us to a final 3.384 V, the first trip at VOUT = 3.402 V, and
49 mV of ripple at 5 uA. Start-up at sf_cold still misses the 2.5 us
stretch row.
