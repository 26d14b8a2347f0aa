* TOP LEVEL WITH ROUTE LOADS
* Written by scripts/route_loads.tcl from cells/blora.spice and the extraction of the
* macro's routes alone (build/gds/blora.gds without its blocks); make views remakes it.
.subckt blora VDD VSS EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF

XCTRL VDD VSS EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RUN ENA ENA_B LP LP_B  BENA BENA_B TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5 blora_ctrl

* CURRENT GENERATOR
XSTART VDD VSS ENA_B PB NG RUN blora_startup
XBIAS VDD VSS ENA ENA_B LP LP_B PB NG DA DB blora_bias
XOTA VDD VSS DB DA PB NG blora_ota

* CORE AND BUFFER
XCORE VDD VSS PB ENA_B LP LP_B TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5 VCORE blora_core
XBUF VDD VSS PB BENA BENA_B VCORE VREF VREF blora_buffer

* ROUTES
CR1 BENA BENA_B 7.39f
CR2 BENA ENA_B 0.12f
CR3 BENA LP_B 0.56f
CR4 BENA PB 4.17f
CR5 BENA TBB0 0.11f
CR6 BENA VSS 3.25f
CR7 BENA_B ENA_B 0.11f
CR8 BENA_B LP_B 0.12f
CR9 BENA_B PB 0.29f
CR10 BENA_B RUN 0.97f
CR11 BENA_B VCORE 7.03f
CR12 BENA_B VSS 2.77f
CR13 DA DB 1.01f
CR14 DA ENA_B 0.26f
CR15 DA LP_B 0.75f
CR16 DA NG 1.22f
CR17 DA PB 0.30f
CR18 DA RUN 0.13f
CR19 DA TB3 0.14f
CR20 DA TB4 0.10f
CR21 DA TB5 0.93f
CR22 DA TBB4 0.28f
CR23 DA VREF 3.77f
CR24 DA VSS 5.04f
CR25 DB ENA_B 0.61f
CR26 DB NG 6.04f
CR27 DB PB 0.30f
CR28 DB RUN 0.11f
CR29 DB VCORE 0.74f
CR30 DB VREF 0.19f
CR31 DB VSS 4.47f
CR32 EN VSS 0.28f
CR33 ENA ENA_B 0.88f
CR34 ENA LP_B 0.12f
CR35 ENA PB 0.26f
CR36 ENA RUN 7.55f
CR37 ENA VSS 5.27f
CR38 ENA_B LP_B 0.13f
CR39 ENA_B NG 0.12f
CR40 ENA_B PB 1.23f
CR41 ENA_B RUN 1.34f
CR42 ENA_B TB0 0.16f
CR43 ENA_B TB1 0.11f
CR44 ENA_B TBB0 2.44f
CR45 ENA_B TBB1 0.14f
CR46 ENA_B TBB2 0.11f
CR47 ENA_B VCORE 7.37f
CR48 ENA_B VSS 5.30f
CR49 LP LP_B 2.74f
CR50 LP TB5 2.14f
CR51 LP TBB0 0.45f
CR52 LP VSS 1.32f
CR53 LP_B NG 0.23f
CR54 LP_B RUN 0.12f
CR55 LP_B TB5 1.12f
CR56 LP_B TBB5 0.24f
CR57 LP_B VSS 4.82f
CR58 MODE VSS 0.31f
CR59 NG PB 1.01f
CR60 NG RUN 0.12f
CR61 NG VREF 0.13f
CR62 NG VSS 3.98f
CR63 PB RUN 5.24f
CR64 PB VCORE 1.62f
CR65 PB VREF 0.13f
CR66 PB VSS 7.95f
CR67 RUN VCORE 0.11f
CR68 RUN VSS 3.83f
CR69 TB0 TBB0 3.16f
CR70 TB0 TBB1 3.22f
CR71 TB0 VSS 1.73f
CR72 TB1 TBB1 3.57f
CR73 TB1 TBB2 3.63f
CR74 TB1 VSS 1.74f
CR75 TB2 TBB2 3.98f
CR76 TB2 TBB3 4.05f
CR77 TB2 VSS 1.73f
CR78 TB3 TBB3 4.39f
CR79 TB3 TBB4 4.40f
CR80 TB3 VSS 1.67f
CR81 TB4 TBB4 4.80f
CR82 TB4 TBB5 4.88f
CR83 TB4 VSS 1.66f
CR84 TB5 TBB5 5.16f
CR85 TB5 VSS 2.27f
CR86 TBB0 VSS 1.85f
CR87 TBB1 VSS 1.75f
CR88 TBB2 VSS 1.75f
CR89 TBB3 VSS 1.73f
CR90 TBB4 VSS 1.67f
CR91 TBB5 VSS 1.64f
CR92 TRIM0 VSS 0.25f
CR93 TRIM1 VSS 0.25f
CR94 TRIM2 VSS 0.25f
CR95 TRIM3 VSS 0.25f
CR96 TRIM4 VSS 0.25f
CR97 TRIM5 VSS 0.27f
CR98 VCORE VREF 0.39f
CR99 VCORE VSS 4.63f
CR100 VDD VREF 0.16f
CR101 VDD VSS 122.96f
CR102 VREF VSS 6.54f
.ends
