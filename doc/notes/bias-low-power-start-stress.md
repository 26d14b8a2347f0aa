# Generator: triode gate overstressed by a start-up in low power

The startup bench run in low power (lp = 1) at 5.5 V with a 10 us ramp gave 1.81 V across the generator's thin-oxide triode and gate diode at ss_cold, over the 1.8 V limit. At full rate the same run gave 1.52 V.

In low power the 24 extra gate-diode feeds are switched onto GT by LP_B. During the start-up kick every PB unit carries several times its running current, so G took 32 such units instead of 8, and the surge clamp on G conducts too little at -40 C to hold it.

The extra feeds now pass a second PMOS switch (XSWR) gated by BENA_B, the buffer-enable complement that goes low once the start-up timer reports current. G then peaks at 1.76 V at ss_cold and 1.63 V at tt. A project row holds this case at every corner.
