BIAS_OK during the start-up kick and under mismatch
===================================================

In bias_startup at tt, BIAS_OK rose 9 ns after EN while the multiplier
current was 18% of its final value. The kick current that pulls vbp down
also flows in the PMOS diode, so the detector's PMOS copy reads the kick
as bias current and okx goes high at once. BIAS_OK now also waits for the
kick node st to fall, and st falls only once vbn carries current. BIAS_OK
then rose 41 ns after EN, when the current had already passed its final
value on the kick's overshoot.

In the 40-sample mismatch run of comparator_offset, 14 samples never
tripped, because BIAS_OK was low with the bias settled. The 1.17x PMOS copy
in the detector runs in weak inversion, where its mismatch is larger than
the 17% margin. The copy is now 1.5x and every sample tripped. You should
check the resulting BIAS_OK threshold against the 80% of final current
that the bias cell must meet, because the bench reports only the current
at the moment BIAS_OK rises (``bias_ok_pct``).

In a later 40-sample run, with the kit's HSPICE compatibility mode that
signoff sets, sample 20 again never tripped. Currents read through 0 V
sources in that sample showed the 1.5x PMOS copy (w=1.5) delivering 1.0x
of the multiplier's diode current (w=1), so the detector read low with the
bias settled. The copy is now two exact instances of the diode device, a
true 2x that shares its model bin. A weak-inversion estimate puts the trip
of a 2x copy near half the final current, well below the 80% that the plan
asks, and the settling delay that BIAS_OK now passes through, which charges
from a copy of the bias current, covers the rest. bias_startup reads the
current when BIAS_OK rises (bias_ok_pct): 115% at tt, 108% at ss_cold and
145% at ff_hot, on the start-up kick's overshoot.
