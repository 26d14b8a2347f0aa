.subckt blora VDD VSS EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF

XCTRL VDD VSS EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RUN ENA ENA_B LP LP_B
+ BENA BENA_B TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5 blora_ctrl

* CURRENT GENERATOR
XSTART VDD VSS ENA_B PB NG RUN blora_startup
XBIAS VDD VSS ENA ENA_B LP LP_B PB NG DA DB blora_bias
XOTA VDD VSS DB DA PB NG blora_ota

* CORE AND BUFFER
XCORE VDD VSS PB ENA_B LP LP_B TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5 VCORE blora_core
XBUF VDD VSS PB BENA BENA_B VCORE VREF VREF blora_buffer
.ends
