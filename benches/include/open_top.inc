* OPEN REFERENCE
* Written by scripts/open_top.tcl from benches/include/blora_wired.inc, with a probe pair in each
* feedback loop: between the OTA output and pb, and between vref and the
* buffer's inverting input. Remake it with that script after any change to the top level.
XCTRL vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 run ena ena_b lp lp_b bena bena_b tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 blora_ctrl
XSTART vdd 0 ena_b pb ng run blora_startup
XBIAS vdd 0 ena ena_b lp lp_b pb ng da db blora_bias
XOTA vdd 0 db da pb_ota ng blora_ota
XCORE vdd 0 pb ena_b lp lp_b tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 vcore blora_core
XBUF vdd 0 pb bena bena_b vcore vref_fb vref blora_buffer
CR1 bena bena_b 7.39f
CR2 bena ena_b 0.12f
CR3 bena lp_b 0.56f
CR4 bena pb 4.17f
CR5 bena tbb0 0.11f
CR6 bena 0 3.25f
CR7 bena_b ena_b 0.11f
CR8 bena_b lp_b 0.12f
CR9 bena_b pb 0.29f
CR10 bena_b run 0.97f
CR11 bena_b vcore 7.03f
CR12 bena_b 0 2.77f
CR13 da db 1.01f
CR14 da ena_b 0.26f
CR15 da lp_b 0.75f
CR16 da ng 1.22f
CR17 da pb 0.30f
CR18 da run 0.13f
CR19 da tb3 0.14f
CR20 da tb4 0.10f
CR21 da tb5 0.93f
CR22 da tbb4 0.28f
CR23 da vref 3.77f
CR24 da 0 5.04f
CR25 db ena_b 0.61f
CR26 db ng 6.04f
CR27 db pb 0.30f
CR28 db run 0.11f
CR29 db vcore 0.74f
CR30 db vref 0.19f
CR31 db 0 4.47f
CR32 en 0 0.28f
CR33 ena ena_b 0.88f
CR34 ena lp_b 0.12f
CR35 ena pb 0.26f
CR36 ena run 7.55f
CR37 ena 0 5.27f
CR38 ena_b lp_b 0.13f
CR39 ena_b ng 0.12f
CR40 ena_b pb 1.23f
CR41 ena_b run 1.34f
CR42 ena_b tb0 0.16f
CR43 ena_b tb1 0.11f
CR44 ena_b tbb0 2.44f
CR45 ena_b tbb1 0.14f
CR46 ena_b tbb2 0.11f
CR47 ena_b vcore 7.37f
CR48 ena_b 0 5.30f
CR49 lp lp_b 2.74f
CR50 lp tb5 2.14f
CR51 lp tbb0 0.45f
CR52 lp 0 1.32f
CR53 lp_b ng 0.23f
CR54 lp_b run 0.12f
CR55 lp_b tb5 1.12f
CR56 lp_b tbb5 0.24f
CR57 lp_b 0 4.82f
CR58 mode 0 0.31f
CR59 ng pb 1.01f
CR60 ng run 0.12f
CR61 ng vref 0.13f
CR62 ng 0 3.98f
CR63 pb run 5.24f
CR64 pb vcore 1.62f
CR65 pb vref 0.13f
CR66 pb 0 7.95f
CR67 run vcore 0.11f
CR68 run 0 3.83f
CR69 tb0 tbb0 3.16f
CR70 tb0 tbb1 3.22f
CR71 tb0 0 1.73f
CR72 tb1 tbb1 3.57f
CR73 tb1 tbb2 3.63f
CR74 tb1 0 1.74f
CR75 tb2 tbb2 3.98f
CR76 tb2 tbb3 4.05f
CR77 tb2 0 1.73f
CR78 tb3 tbb3 4.39f
CR79 tb3 tbb4 4.40f
CR80 tb3 0 1.67f
CR81 tb4 tbb4 4.80f
CR82 tb4 tbb5 4.88f
CR83 tb4 0 1.66f
CR84 tb5 tbb5 5.16f
CR85 tb5 0 2.27f
CR86 tbb0 0 1.85f
CR87 tbb1 0 1.75f
CR88 tbb2 0 1.75f
CR89 tbb3 0 1.73f
CR90 tbb4 0 1.67f
CR91 tbb5 0 1.64f
CR92 trim0 0 0.25f
CR93 trim1 0 0.25f
CR94 trim2 0 0.25f
CR95 trim3 0 0.25f
CR96 trim4 0 0.25f
CR97 trim5 0 0.27f
CR98 vcore vref 0.39f
CR99 vcore 0 4.63f
CR100 vdd vref 0.16f
CR101 vdd 0 122.96f
CR102 vref 0 6.54f

* LOOP PROBES
VBIASPROBE pb pb_ota DC 0 AC 0
IBIASPROBE 0 pb_ota DC 0 AC 0
VBUFPROBE vref_fb vref DC 0 AC 0
IBUFPROBE 0 vref DC 0 AC 0
