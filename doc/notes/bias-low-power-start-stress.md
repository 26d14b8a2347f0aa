# Generator: triode gate overstressed by a start-up in low power

The startup bench run in low power (lp = 1) at 5.5 V with a 10 us ramp gave 1.81 V across the generator's thin-oxide triode and gate diode at ss_cold, over the 1.8 V limit. At full rate the same run gave 1.52 V.

In low power the 24 extra gate-diode feeds are switched onto GT by LP_B. During the start-up kick every PB unit carries several times its running current, so G took 32 such units instead of 8, and the surge clamp on G conducts too little at -40 C to hold it.

We tried passing the extra feeds through a second PMOS switch gated by BENA_B, the buffer-enable complement that goes low once the start-up timer reports current. G then peaked at 1.76 V at ss_cold and 1.63 V at tt. But in the CI run of that design, 8 of the 30 mismatch samples of the trim bench fell into a low-power state with VCORE near 0.14 V and 2.4 uA of supply current somewhere in their temperature sweeps, and the bias-line bench lost the running state at tt. With only 8 feeds on the triode gate in low power, the generator's loop gain at the kick's current stays below one, so the kick holds a low-current state that RUN never leaves. The switch was taken out again.

A second attempt, in a scratch copy only, removed the 24 extra feeds and made the gate diode four times longer in low power (three more W=0.5 L=20 devices in series, shorted by a thick switch at full rate, as the triode extension is). G then peaked at 1.756 V at ss_cold, and tc_full, tc_low, both phase margins, the recovery rows and updev_headroom held at the three corners. But I_B in low power became 27.4, 25.4 and 24.2 nA at tt, ss_cold and ff_hot (ratios of 3.66, 3.27 and 4.41 to full rate), so the mode step grew to 7.1 mV at ff_hot against its 5 mV. A longer diode section and a re-centred stage-5 steering would be the third attempt.

The third attempt, now built, leaves the feeds and the gate diode as they were and slows G through the surge instead. In low power the kick is as strong as at full rate, while the OTA tail that pulls PB back carries a quarter of the current, so PB overshoots further. A stronger clamp could not help. The working G stays between 1.11 and 1.13 V at all three corners, but the knee of every threshold clamp we simulated (thick and thin diodes in series, stacks of thin diodes, a thick PMOS diode) falls by 0.4 V or more from ss_cold to ff_hot, and the present clamp already passes about as much at 1.12 V at ff_hot (65 nA) as at 1.7 V at ss_cold (74 nA). Three 3.2 pF MIM plates now join G to XA, the diode node of branch A. XA reaches its running voltage with the first current of the kick and moves by less than 0.1 V through the surge, so the plates load G only while the feeds surge, and at start-up XA lifts G with it. We first tried 6.4 pF from G to VSS, which gave 1.61 V at ss_cold but held G back at start-up. The full-rate start-up at 2.7 V and ss_cold then took 370 us after a 1 ms ramp and did not settle within 500 us after a 10 us ramp. Two plates from G to XA gave 1.66 V at ss_cold and 1.74 V in the worst of 30 mismatch samples, so we took three.

A capacitor moves no operating point, so I_B, the mode step, the supply current and the TC stay as they were. The mismatch samples draw differently, because every MIM plate takes a random value of its own. The trim bench at tt nevertheless reads 24.1 and 35.9 ppm/C at full rate and in low power, against 24.9 and 26.7 before. That is the trim bench's glitch at 80 C (see "Model: what the fit had to learn before it matched the transistors", section "Glitches in the transistors' own sweep"), since an operating point at 80 C gives the same VREF in both netlists. With the plates in place, the model bench's whole-reference deck also found no running low-power point at -25 C at tt within ngspice's default limit of 100 iterations for an operating point. With a limit of 500 it converges, and every point of that deck matches the previous design to 10 uV.

The figures below come from `signoff sim` of the named bench on a scratch copy of the cells, with the core from its extraction.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| largest nfet_01v8 pair, low-power start-up at 5.5 V, 10 us / 1 ms ramp (V) | startup | 1.484 / 1.174 | 1.586 / 1.388 | 1.367 / 1.272 |
| the same in 30 mismatch samples, 10 us ramp (V) | startup | | 1.512 to 1.650 | |
| the same at full rate, 10 us / 1 ms ramp (V) | startup | 1.244 / 1.116 | 1.433 / 1.409 | 1.120 / 1.122 |
| VCORE start-up at the corner's supply, full rate, 10 us / 1 ms ramp (us) | startup | 118.5 / 0 | 205.7 / 0 | 37.3 / 0 |
| the same in low power (us) | startup | 141.1 / 0 | 233.0 / 17.1 | 48.1 / 0 |
| triode gate through MODE changes at 5.5 V (V) | events | 1.342 | 1.255 | 1.367 |
| recovery after EN, MODE and the dip (us) | events | 130.9, 15.5, 49.0 | 224.5, 10.8, 93.9 | 51.6, 25.1, 27.0 |
| VREF step between modes (mV) | events | 0.59 | 0.34 | 0.08 |
| generator loop phase margin, full rate / low power (deg) | loop | 69.6 / 68.5 | 72.8 / 72.6 | 63.8 / 59.5 |
| I_B full rate / low power (nA) | biasline | 100.2 / 26.8 | 82.9 / 24.8 | 106.6 / 27.5 |
| I_B spread from 2.7 to 5.5 V (%) | biasline | 1.06 | 1.22 | 2.10 |
| TC at the best code, full rate / low power (ppm/C) | trim | 24.1 / 35.9 | 17.9 / 37.5 | 22.9 / 26.3 |
| smallest up-device VDS/UT | trim | 6.33 | 6.83 | 5.82 |
| settling after a 10 us ramp to 2.7 V (us) | settle | 209.7 | 235.2 | 171.9 |

At tt the supply current is 26.33 uA at full rate and 7.67 uA in low power. Over 30 mismatch samples at tt, sigma/mean of I_B is 0.059 at full rate and 0.070 in low power, and every sample keeps the running state in the bias-line and trim benches. Every sample reaches 80 ppm/C, with best full-rate TCs from 19.9 to 25.4 ppm/C. The buffer's phase margins did not move.

The project row scct_stress_low keeps this case at every corner and is met with this design.
