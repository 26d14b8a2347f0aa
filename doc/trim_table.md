<!-- commit 9bddd613254c1fbb4594152a89966fef3f738374 (Fri Dec 25 13:25:31 2026 +0000), run 2026-12-25 13:46 UTC, made by tclsh doc/plots/trim_table.tcl build/plots/runs -->
<!-- config benches/plots.toml, blora_ctrl from build/gds/blora_ctrl.gds (md5 8c679f5d1c572d4d49fee8f82246e1c4) -->
<!-- config benches/plots.toml, blora_startup from build/gds/blora_startup.gds (md5 cdd258786b1e9826adf6661e8c2d3b3c) -->
<!-- config benches/plots.toml, blora_bias from build/gds/blora_bias.gds (md5 9e407dc13e33273f3d257b48f6f51196) -->
<!-- config benches/plots.toml, blora_ota from build/gds/blora_ota.gds (md5 76ef22603637050757569ba60e2ec103) -->
<!-- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 ed4d36f0390fa592409b04a4f9f90458) -->
<!-- config benches/plots.toml, blora_buffer from build/gds/blora_buffer.gds (md5 6ba0692be86ac0182ffb04aabac93614) -->
<!-- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run -->
<!-- rerun: vref_temp at tt, ss_cold and ff_hot at commit 743f4e2, 2026-12-25 14:14 UTC, after the node shunts were added to benches/plots/vref_temp.sp -->
# Trim levels

VREF at -40, 27 and 125 C and the box TC from -40 to 125 C at each of the seven trim levels, for both modes at each corner of the specification. Every block is simulated from its extraction. Level 2 is the default code. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench, which solves an operating point every 15 C. The low-power VREF at -40 and 125 C comes from the vref_temp plot bench, which solves an operating point every 5 C.

## tt

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2513 | 1.2594 | 1.2642 | 62.0 | 1.2455 | 1.2554 | 1.2666 | 101.4 |
| 1 | 1.2365 | 1.2407 | 1.2389 | 25.7 | 1.2309 | 1.2369 | 1.2393 | 41.1 |
| 2 | 1.2281 | 1.2301 | 1.2249 | 26.0 | 1.2227 | 1.2266 | 1.2248 | 20.0 |
| 3 | 1.2224 | 1.2229 | 1.2154 | 37.3 | 1.2172 | 1.2195 | 1.2152 | 26.1 |
| 4 | 1.2182 | 1.2176 | 1.2084 | 48.8 | 1.2130 | 1.2143 | 1.2081 | 34.0 |
| 5 | 1.2149 | 1.2134 | 1.2029 | 60.0 | 1.2098 | 1.2101 | 1.2026 | 41.2 |
| 6 | 1.2122 | 1.2100 | 1.1984 | 69.1 | 1.2072 | 1.2068 | 1.1981 | 47.8 |

The best full-rate level at tt is level 1.

## ss_cold

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2381 | 1.2452 | 1.2486 | 51.4 | 1.2357 | 1.2444 | 1.2543 | 90.4 |
| 1 | 1.2233 | 1.2265 | 1.2234 | 18.0 | 1.2211 | 1.2259 | 1.2270 | 28.8 |
| 2 | 1.2150 | 1.2160 | 1.2094 | 32.7 | 1.2129 | 1.2156 | 1.2125 | 23.1 |
| 3 | 1.2093 | 1.2088 | 1.1999 | 47.2 | 1.2074 | 1.2085 | 1.2028 | 33.8 |
| 4 | 1.2051 | 1.2034 | 1.1929 | 61.7 | 1.2033 | 1.2033 | 1.1957 | 43.1 |
| 5 | 1.2018 | 1.1992 | 1.1873 | 73.0 | 1.2000 | 1.1992 | 1.1902 | 51.4 |
| 6 | 1.1991 | 1.1958 | 1.1829 | 82.3 | 1.1974 | 1.1958 | 1.1857 | 59.6 |

The best full-rate level at ss_cold is level 1.

## ff_hot

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2641 | 1.2730 | 1.2779 | 65.9 | 1.2546 | 1.2652 | 1.2768 | 102.8 |
| 1 | 1.2493 | 1.2542 | 1.2529 | 30.5 | 1.2401 | 1.2469 | 1.2492 | 43.9 |
| 2 | 1.2409 | 1.2437 | 1.2389 | 24.7 | 1.2320 | 1.2365 | 1.2352 | 23.5 |
| 3 | 1.2353 | 1.2365 | 1.2295 | 34.5 | 1.2265 | 1.2295 | 1.2254 | 25.1 |
| 4 | 1.2310 | 1.2312 | 1.2225 | 43.3 | 1.2223 | 1.2243 | 1.2181 | 32.6 |
| 5 | 1.2277 | 1.2270 | 1.2170 | 52.9 | 1.2191 | 1.2202 | 1.2127 | 39.0 |
| 6 | 1.2250 | 1.2236 | 1.2125 | 61.8 | 1.2165 | 1.2168 | 1.2082 | 45.7 |

The best full-rate level at ff_hot is level 2.
