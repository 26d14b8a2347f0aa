<!-- commit 9f9af2ade2d07ea7451e7fef41645822151e7064 (Fri Dec 25 18:37:02 2026 +0000), run 2026-12-25 19:01 UTC, made by tclsh doc/plots/trim_table.tcl build/plots/runs -->
<!-- config benches/plots.toml, blora_ctrl from build/gds/blora_ctrl.gds (md5 ad25447ac610292b2f40830ef62b738d) -->
<!-- config benches/plots.toml, blora_startup from build/gds/blora_startup.gds (md5 10b9a995e1f8f61d0aec8d45c393f7b1) -->
<!-- config benches/plots.toml, blora_bias from build/gds/blora_bias.gds (md5 1ae62c446c2962b8ed7cfcca47bb05e2) -->
<!-- config benches/plots.toml, blora_ota from build/gds/blora_ota.gds (md5 ee93a9bbb0579afe3f14af0c64cc2070) -->
<!-- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 19a6bab0f77471d2bf8e9c5559949add) -->
<!-- config benches/plots.toml, blora_buffer from build/gds/blora_buffer.gds (md5 02f5d5c5b01c83a8f12e2809633176da) -->
<!-- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run -->
# Trim levels

VREF at -40, 27 and 125 C and the box TC from -40 to 125 C at each of the seven trim levels, for both modes at each corner of the specification. Every block is simulated from its extraction. Level 3 is the default code. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench, which solves an operating point every 15 C. The low-power VREF at -40 and 125 C comes from the vref_temp plot bench, which solves an operating point every 5 C.

## tt

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2753 | 1.2801 | 1.2853 | 47.2 | 1.2702 | 1.2774 | 1.2868 | 78.8 |
| 1 | 1.2696 | 1.2728 | 1.2757 | 29.1 | 1.2646 | 1.2702 | 1.2771 | 59.5 |
| 2 | 1.2653 | 1.2674 | 1.2686 | 15.9 | 1.2604 | 1.2649 | 1.2699 | 45.3 |
| 3 | 1.2619 | 1.2632 | 1.2630 | 8.0 | 1.2571 | 1.2607 | 1.2642 | 34.2 |
| 4 | 1.2592 | 1.2597 | 1.2584 | 6.8 | 1.2544 | 1.2573 | 1.2597 | 25.3 |
| 5 | 1.2569 | 1.2568 | 1.2546 | 11.2 | 1.2522 | 1.2545 | 1.2559 | 17.8 |
| 6 | 1.2549 | 1.2543 | 1.2513 | 17.5 | 1.2503 | 1.2520 | 1.2527 | 11.5 |

The best full-rate level at tt is level 4.

## ss_cold

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2634 | 1.2675 | 1.2712 | 37.2 | 1.2621 | 1.2685 | 1.2767 | 69.5 |
| 1 | 1.2577 | 1.2603 | 1.2616 | 18.9 | 1.2565 | 1.2614 | 1.2669 | 49.9 |
| 2 | 1.2534 | 1.2549 | 1.2545 | 9.1 | 1.2523 | 1.2560 | 1.2597 | 35.6 |
| 3 | 1.2501 | 1.2507 | 1.2489 | 8.8 | 1.2490 | 1.2519 | 1.2541 | 24.4 |
| 4 | 1.2473 | 1.2472 | 1.2443 | 14.7 | 1.2463 | 1.2484 | 1.2495 | 15.3 |
| 5 | 1.2450 | 1.2443 | 1.2405 | 22.1 | 1.2441 | 1.2456 | 1.2457 | 11.1 |
| 6 | 1.2431 | 1.2418 | 1.2372 | 28.5 | 1.2422 | 1.2431 | 1.2425 | 14.5 |

The best full-rate level at ss_cold is level 3.

## ff_hot

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2867 | 1.2918 | 1.2974 | 50.3 | 1.2774 | 1.2848 | 1.2940 | 78.0 |
| 1 | 1.2810 | 1.2846 | 1.2879 | 32.6 | 1.2719 | 1.2778 | 1.2843 | 59.1 |
| 2 | 1.2767 | 1.2792 | 1.2808 | 19.4 | 1.2677 | 1.2725 | 1.2772 | 45.1 |
| 3 | 1.2734 | 1.2749 | 1.2752 | 11.1 | 1.2644 | 1.2683 | 1.2716 | 34.2 |
| 4 | 1.2706 | 1.2715 | 1.2707 | 5.4 | 1.2618 | 1.2649 | 1.2671 | 25.3 |
| 5 | 1.2683 | 1.2686 | 1.2669 | 8.2 | 1.2595 | 1.2621 | 1.2633 | 18.0 |
| 6 | 1.2664 | 1.2661 | 1.2637 | 12.9 | 1.2576 | 1.2597 | 1.2601 | 11.7 |

The best full-rate level at ff_hot is level 4.
