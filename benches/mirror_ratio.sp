mirror_ratio: output to reference current of the reference mirror alone
.include bandgap.spice

* supplies, enabled and past the kick
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VEN EN 0 {vdd}
VOK BIAS_OK 0 {vdd}

* bandgap output from a supply of its own, read as it enters IREF
VBGS BGS 0 {vdd}
Xbandgap RREF_P RREF_N BGO BGS bandgap
RREF RREF_P RREF_N 1.2Meg
VIREF BGO IREF 0

* output held at the comparator threshold near mid-supply
VOUT OUT 0 {vdd/2}

Xmirror IREF OUT EN BIAS_OK VDD VSS reference_mirror

.control
op
let mirror_ratio = -i(VOUT) / i(VIREF)
let iref_v = v(IREF)
print mirror_ratio iref_v
.endc
