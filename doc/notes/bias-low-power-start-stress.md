# Generator: triode gate overstressed by a start-up in low power

The startup bench run in low power (lp = 1) at 5.5 V with a 10 us ramp gave 1.81 V across the generator's thin-oxide triode and gate diode at ss_cold, over the 1.8 V limit. At full rate the same run gave 1.52 V.

In low power the 24 extra gate-diode feeds are switched onto GT by LP_B. During the start-up kick every PB unit carries several times its running current, so G took 32 such units instead of 8, and the surge clamp on G conducts too little at -40 C to hold it.

We tried passing the extra feeds through a second PMOS switch gated by BENA_B, the buffer-enable complement that goes low once the start-up timer reports current. G then peaked at 1.76 V at ss_cold and 1.63 V at tt. But in the CI run of that design, 8 of the 30 mismatch samples of the trim bench fell into a low-power state with VCORE near 0.14 V and 2.4 uA of supply current somewhere in their temperature sweeps, and the bias-line bench lost the running state at tt. With only 8 feeds on the triode gate in low power, the generator's loop gain at the kick's current stays below one, so the kick holds a low-current state that RUN never leaves. The switch was taken out again.

A second attempt, in a scratch copy only, removed the 24 extra feeds and made the gate diode four times longer in low power (three more W=0.5 L=20 devices in series, shorted by a thick switch at full rate, as the triode extension is). G then peaked at 1.756 V at ss_cold, and tc_full, tc_low, both phase margins, the recovery rows and updev_headroom held at the three corners. But I_B in low power became 27.4, 25.4 and 24.2 nA at tt, ss_cold and ff_hot (ratios of 3.66, 3.27 and 4.41 to full rate), so the mode step grew to 7.1 mV at ff_hot against its 5 mV. A longer diode section and a re-centred stage-5 steering would be the third attempt.

The project row scct_stress_low keeps this case at every corner and stands unmet in signoff/pending at 1.81 V.
