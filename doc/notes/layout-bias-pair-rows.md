# Layout: the ends of the pair rows in blora_bias

We hit three faults at the ends of the pair and lifter rows.

- The pair fingers reach their XB track through a short metal 2 stub from the gate contact. The track first ended at the last XB strip, 1.1 um short of the stub of the last pair finger, so the extraction put the gates of the two end fingers on nets of their own. The track now runs over every stub.
- Magic draws HVNTM as the MV n-diffusion grown by 0.185 um minus the p-taps grown by the same amount. A tap bar that ended 0.07 um inside the row's end left a strip of HVNTM narrower than 0.7 um at its corner (hvntm.1). The bars now reach past both ends of the rows.
- MV n-diffusion must stay 0.37 um from a p-tap (diff/tap.15b), more than the 0.27 um between other MV diffusions. Two bars first sat 0.36 um from a row.
