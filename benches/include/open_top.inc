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
CR1 bena bena_b 0.72f
CR2 bena ena 5.16f
CR3 bena ena_b 0.11f
CR4 bena lp_b 0.56f
CR5 bena pb 5.30f
CR6 bena tbb0 0.11f
CR7 bena 0 3.41f
CR8 bena_b ena_b 0.11f
CR9 bena_b lp_b 0.12f
CR10 bena_b pb 0.38f
CR11 bena_b run 6.85f
CR12 bena_b vcore 6.42f
CR13 bena_b 0 2.71f
CR14 da db 0.60f
CR15 da ena_b 1.29f
CR16 da ng 6.21f
CR17 da pb 0.61f
CR18 da run 0.12f
CR19 da vcore 1.12f
CR20 da vref 0.71f
CR21 da 0 3.99f
CR22 db ena_b 0.13f
CR23 db lp_b 0.63f
CR24 db ng 0.98f
CR25 db pb 0.19f
CR26 db run 0.13f
CR27 db tb2 0.25f
CR28 db tb3 0.10f
CR29 db tb4 0.11f
CR30 db tb5 1.40f
CR31 db tbb3 0.29f
CR32 db tbb4 0.11f
CR33 db tbb5 0.11f
CR34 db vref 2.28f
CR35 db 0 6.51f
CR36 en 0 0.28f
CR37 ena ena_b 0.88f
CR38 ena lp_b 0.12f
CR39 ena pb 0.39f
CR40 ena run 1.40f
CR41 ena 0 5.01f
CR42 ena_b lp_b 0.13f
CR43 ena_b ng 0.12f
CR44 ena_b pb 1.23f
CR45 ena_b run 1.34f
CR46 ena_b tb0 0.16f
CR47 ena_b tb1 0.11f
CR48 ena_b tbb0 2.68f
CR49 ena_b tbb1 0.14f
CR50 ena_b tbb2 0.11f
CR51 ena_b vcore 7.60f
CR52 ena_b 0 4.97f
CR53 lp lp_b 2.97f
CR54 lp tb5 2.37f
CR55 lp tbb0 0.45f
CR56 lp 0 1.35f
CR57 lp_b ng 0.20f
CR58 lp_b run 0.12f
CR59 lp_b tb3 0.21f
CR60 lp_b tb5 0.78f
CR61 lp_b tbb4 0.33f
CR62 lp_b 0 4.53f
CR63 mode 0 0.31f
CR64 ng pb 1.12f
CR65 ng run 0.12f
CR66 ng vref 0.49f
CR67 ng 0 4.63f
CR68 pb run 3.61f
CR69 pb vcore 1.91f
CR70 pb vref 0.23f
CR71 pb 0 7.70f
CR72 run vcore 0.21f
CR73 run 0 3.74f
CR74 tb0 tbb0 3.39f
CR75 tb0 tbb1 3.45f
CR76 tb0 0 1.76f
CR77 tb1 tbb1 3.80f
CR78 tb1 tbb2 3.87f
CR79 tb1 0 1.75f
CR80 tb2 tbb2 4.21f
CR81 tb2 tbb3 4.19f
CR82 tb2 0 1.67f
CR83 tb3 tbb3 4.62f
CR84 tb3 tbb4 4.62f
CR85 tb3 0 1.68f
CR86 tb4 tbb4 5.03f
CR87 tb4 tbb5 5.12f
CR88 tb4 0 1.72f
CR89 tb5 tbb5 5.44f
CR90 tb5 0 2.31f
CR91 tbb0 0 1.88f
CR92 tbb1 0 1.77f
CR93 tbb2 0 1.75f
CR94 tbb3 0 1.66f
CR95 tbb4 0 1.67f
CR96 tbb5 0 1.74f
CR97 trim0 0 0.25f
CR98 trim1 0 0.25f
CR99 trim2 0 0.25f
CR100 trim3 0 0.25f
CR101 trim4 0 0.25f
CR102 trim5 0 0.27f
CR103 vcore vref 0.39f
CR104 vcore 0 3.70f
CR105 vdd vref 0.16f
CR106 vdd 0 122.20f
CR107 vref 0 4.90f

* LOOP PROBES
VBIASPROBE pb pb_ota DC 0 AC 0
IBIASPROBE 0 pb_ota DC 0 AC 0
VBUFPROBE vref_fb vref DC 0 AC 0
IBUFPROBE 0 vref DC 0 AC 0
