mirror_ratio: output to reference current of the reference mirror alone

* supplies
VVSS VSS 0 0

* reference in, output held at the comparator threshold near mid-supply
IREFSRC 0 REFSRC 1u
RREFSH REFSRC 0 1G
VIREF REFSRC IREF 0
VOUT OUT 0 {vdd/2}

Xmirror IREF OUT VSS reference_mirror

.control
op
let mirror_ratio = -i(VOUT) / i(VIREF)
let iref_v = v(IREF)
print mirror_ratio iref_v
.endc
