Re-enable with VOUT charged pumps on a low reading
==================================================

Seen in the startup testbench with a 1 us gap (`signoff sim`, schematic,
after the comparator's input pair was made three times wider). At fs_hot
VOUT rose from 3.58 to 3.74 V after the re-enable, and came back into 3% of
final only 3.1 us later, at the sense current. A core deck with VOUT held
60 mV above its trip point gave TRIP 320 to 610 ns after EN across the
five locked corners, while BIAS_OK rose after 65 to 210 ns.

Cause. Two slow settlings, neither of them the sense resistor's. First, the
reference mirror: releasing IN from its shutdown clamp steps the drain of
the mirror's output devices from 0 V to E, which kicks their gate node. That
node settles through the diode's gm of about 5 uS into about 0.5 pF of
gate, so the mirror sank 1.36 uA at 50 ns after EN at tt and still 1.03 uA
at 300 ns. Second, at fs_hot E itself drifted up by 25 mV over 500 ns while
VCN came down from its kicked level, because the input NMOS sat at the edge
of saturation, and the 400 fF on IN took 18 nA to follow it. Both read as a
sense current below the reference, so every transfer ran until they had
settled.

Fix. A settle timer counts eight edges of the gated clock from EN and only
then passes BIAS_OK to the comparator's output gate and to the clock driver,
so no transfer and no decision happens in the first 400 to 450 ns at any
corner. The cascode replicas run at twice the multiplier current, which
keeps the input NMOS saturated at fs_hot. After the change the re-enable
overshoot was 52 mV at tt and 87 mV at fs_hot, and VOUT never left the 3%
band (startup testbench, 0.5 us gap, `signoff sim`, schematic). Start-up
from 0 V at tt grew from 2.17 to 2.39 us.
