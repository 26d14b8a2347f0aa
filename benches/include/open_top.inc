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
CWPB pb 0 50f
CWNG ng 0 20f
CWDA da 0 5f
CWDB db 0 5f
CWENA ena 0 30f
CWENAB ena_b 0 30f

* LOOP PROBES
VBIASPROBE pb pb_ota DC 0 AC 0
IBIASPROBE 0 pb_ota DC 0 AC 0
VBUFPROBE vref_fb vref DC 0 AC 0
IBUFPROBE 0 vref DC 0 AC 0
