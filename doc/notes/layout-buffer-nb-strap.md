# Layout: buffer NB strap left open on metal 2

The first drawn buffer passed DRC and failed LVS. The schematic net NB came out of the layout as two nets. One held the gates of the tail array and XN7, the diode XND and the pull-down XNBS. The other held only the drain of the feed switch XPFS.

NB leaves the tail array on a metal 1 link at y = 14.465 um and climbs to XPFS on a metal 2 line at x = 5.0 um. The line started at the height of XN7's gate contacts (14.925 um), while the via on the link ends at 14.625 um, so the two pieces of metal 2 were 0.3 um apart. With the feed switch cut off from NB, the diode and the tail would carry no current in the extracted buffer.

The metal 2 line now starts at the link's via. After the change the block's configuration passed DRC and LVS, and its full run passed at all three corners (`signoff run signoff/blora_buffer.toml`):

| corner | phase margin, full rate (deg) | phase margin, low power (deg) |
|---|---|---|
| tt | 53.2 | 57.5 |
| ss_cold | 56.0 | 61.3 |
| ff_hot | 49.9 | 53.0 |

A quick `signoff extract signoff/blora_buffer.toml blora_buffer` after each change to a strap finds such a gap in seconds.
