<!-- commit b1abd6df88173c6d42e28ddb189e1c233877c4b0 (Fri Dec 25 07:25:11 2026 +0000), run 2026-12-25 07:25 UTC, made by tclsh doc/plots/trim_table.tcl build/plots/runs -->
<!-- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 53d58ddb71f9384db00f5b952f0a3e68) -->
<!-- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run -->
# Trim levels

VREF at -40, 27 and 125 C and the box TC from -40 to 125 C at each of the seven trim levels, for both modes at each corner of the specification. The core is simulated from its extraction. Level 2 is the default code. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench, which solves an operating point every 15 C. The low-power VREF at -40 and 125 C comes from the vref_temp plot bench, which solves an operating point every 5 C.

## tt

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2513 | 1.2595 | 1.2646 | 63.9 | 1.2479 | 1.2584 | 1.2704 | 108.4 |
| 1 | 1.2365 | 1.2407 | 1.2393 | 25.7 | 1.2333 | 1.2399 | 1.2435 | 49.7 |
| 2 | 1.2281 | 1.2301 | 1.2253 | 24.1 | 1.2252 | 1.2295 | 1.2291 | 22.3 |
| 3 | 1.2225 | 1.2229 | 1.2159 | 35.3 | 1.2196 | 1.2225 | 1.2195 | 22.3 |
| 4 | 1.2182 | 1.2176 | 1.2088 | 46.9 | 1.2155 | 1.2172 | 1.2124 | 29.9 |
| 5 | 1.2149 | 1.2134 | 1.2033 | 58.1 | 1.2123 | 1.2131 | 1.2069 | 36.5 |
| 6 | 1.2122 | 1.2100 | 1.1988 | 67.2 | 1.2096 | 1.2098 | 1.2025 | 42.3 |

The best full-rate level at tt is level 2.

## ss_cold

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2381 | 1.2452 | 1.2491 | 53.4 | 1.2380 | 1.2473 | 1.2581 | 97.5 |
| 1 | 1.2233 | 1.2265 | 1.2238 | 17.9 | 1.2235 | 1.2289 | 1.2311 | 37.5 |
| 2 | 1.2150 | 1.2160 | 1.2099 | 30.6 | 1.2154 | 1.2185 | 1.2170 | 19.3 |
| 3 | 1.2094 | 1.2088 | 1.2004 | 45.1 | 1.2098 | 1.2114 | 1.2071 | 29.6 |
| 4 | 1.2051 | 1.2035 | 1.1933 | 59.6 | 1.2057 | 1.2062 | 1.2000 | 38.5 |
| 5 | 1.2018 | 1.1993 | 1.1878 | 70.9 | 1.2025 | 1.2021 | 1.1945 | 46.2 |
| 6 | 1.1991 | 1.1959 | 1.1833 | 80.2 | 1.1998 | 1.1987 | 1.1900 | 53.2 |

The best full-rate level at ss_cold is level 1.

## ff_hot

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2641 | 1.2730 | 1.2783 | 67.5 | 1.2571 | 1.2683 | 1.2802 | 110.2 |
| 1 | 1.2493 | 1.2543 | 1.2532 | 30.5 | 1.2426 | 1.2499 | 1.2537 | 52.9 |
| 2 | 1.2410 | 1.2437 | 1.2393 | 22.9 | 1.2345 | 1.2396 | 1.2393 | 26.4 |
| 3 | 1.2353 | 1.2366 | 1.2299 | 32.7 | 1.2290 | 1.2326 | 1.2304 | 21.3 |
| 4 | 1.2310 | 1.2312 | 1.2229 | 41.6 | 1.2249 | 1.2273 | 1.2231 | 28.3 |
| 5 | 1.2277 | 1.2270 | 1.2174 | 51.2 | 1.2216 | 1.2232 | 1.2174 | 34.3 |
| 6 | 1.2250 | 1.2236 | 1.2129 | 60.1 | 1.2190 | 1.2199 | 1.2129 | 39.8 |

The best full-rate level at ff_hot is level 2.
