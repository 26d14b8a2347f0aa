# Generator: triode gate overstressed by a start-up in low power

The startup bench run in low power (lp = 1) at 5.5 V with a 10 us ramp gave 1.81 V across the generator's thin-oxide triode and gate diode at ss_cold, over the 1.8 V limit. At full rate the same run gave 1.52 V.

In low power the 24 extra gate-diode feeds are switched onto GT by LP_B. During the start-up kick every PB unit carries several times its running current, so G took 32 such units instead of 8, and the surge clamp on G conducts too little at -40 C to hold it.

We tried passing the extra feeds through a second PMOS switch gated by BENA_B, the buffer-enable complement that goes low once the start-up timer reports current. G then peaked at 1.76 V at ss_cold and 1.63 V at tt. But in the CI run of that design, 8 of the 30 mismatch samples of the trim bench fell into a low-power state with VCORE near 0.14 V and 2.4 uA of supply current somewhere in their temperature sweeps, and the bias-line bench lost the running state at tt. With only 8 feeds on the triode gate in low power, the generator's loop gain at the kick's current stays below one, so the kick holds a low-current state that RUN never leaves. The switch was taken out again.

The project row scct_stress_low keeps this case at every corner and stands unmet in signoff/pending at 1.81 V. The fix we would try next removes the extra feeds and makes the gate diode four times longer in low power, with a series section shorted by a thick switch at full rate as the triode extension is, so that G keeps its full-rate voltage with no extra current into it.
