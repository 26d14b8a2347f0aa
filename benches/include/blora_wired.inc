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
CR1 BENA BENA_B 0.72f
CR2 BENA ENA 5.16f
CR3 BENA ENA_B 0.11f
CR4 BENA LP_B 0.56f
CR5 BENA PB 5.30f
CR6 BENA TBB0 0.11f
CR7 BENA VSS 3.41f
CR8 BENA_B ENA_B 0.11f
CR9 BENA_B LP_B 0.12f
CR10 BENA_B PB 0.38f
CR11 BENA_B RUN 6.85f
CR12 BENA_B VCORE 6.42f
CR13 BENA_B VSS 2.71f
CR14 DA DB 0.60f
CR15 DA ENA_B 1.29f
CR16 DA NG 6.21f
CR17 DA PB 0.61f
CR18 DA RUN 0.12f
CR19 DA VCORE 1.12f
CR20 DA VREF 0.71f
CR21 DA VSS 3.99f
CR22 DB ENA_B 0.13f
CR23 DB LP_B 0.63f
CR24 DB NG 0.98f
CR25 DB PB 0.19f
CR26 DB RUN 0.13f
CR27 DB TB2 0.25f
CR28 DB TB3 0.10f
CR29 DB TB4 0.11f
CR30 DB TB5 1.40f
CR31 DB TBB3 0.29f
CR32 DB TBB4 0.11f
CR33 DB TBB5 0.11f
CR34 DB VREF 2.28f
CR35 DB VSS 6.51f
CR36 EN VSS 0.28f
CR37 ENA ENA_B 0.88f
CR38 ENA LP_B 0.12f
CR39 ENA PB 0.39f
CR40 ENA RUN 1.40f
CR41 ENA VSS 5.01f
CR42 ENA_B LP_B 0.13f
CR43 ENA_B NG 0.12f
CR44 ENA_B PB 1.23f
CR45 ENA_B RUN 1.34f
CR46 ENA_B TB0 0.16f
CR47 ENA_B TB1 0.11f
CR48 ENA_B TBB0 2.68f
CR49 ENA_B TBB1 0.14f
CR50 ENA_B TBB2 0.11f
CR51 ENA_B VCORE 7.60f
CR52 ENA_B VSS 4.97f
CR53 LP LP_B 2.97f
CR54 LP TB5 2.37f
CR55 LP TBB0 0.45f
CR56 LP VSS 1.35f
CR57 LP_B NG 0.20f
CR58 LP_B RUN 0.12f
CR59 LP_B TB3 0.21f
CR60 LP_B TB5 0.78f
CR61 LP_B TBB4 0.33f
CR62 LP_B VSS 4.53f
CR63 MODE VSS 0.31f
CR64 NG PB 1.12f
CR65 NG RUN 0.12f
CR66 NG VREF 0.49f
CR67 NG VSS 4.63f
CR68 PB RUN 3.61f
CR69 PB VCORE 1.91f
CR70 PB VREF 0.23f
CR71 PB VSS 7.70f
CR72 RUN VCORE 0.21f
CR73 RUN VSS 3.74f
CR74 TB0 TBB0 3.39f
CR75 TB0 TBB1 3.45f
CR76 TB0 VSS 1.76f
CR77 TB1 TBB1 3.80f
CR78 TB1 TBB2 3.87f
CR79 TB1 VSS 1.75f
CR80 TB2 TBB2 4.21f
CR81 TB2 TBB3 4.19f
CR82 TB2 VSS 1.67f
CR83 TB3 TBB3 4.62f
CR84 TB3 TBB4 4.62f
CR85 TB3 VSS 1.68f
CR86 TB4 TBB4 5.03f
CR87 TB4 TBB5 5.12f
CR88 TB4 VSS 1.72f
CR89 TB5 TBB5 5.44f
CR90 TB5 VSS 2.31f
CR91 TBB0 VSS 1.88f
CR92 TBB1 VSS 1.77f
CR93 TBB2 VSS 1.75f
CR94 TBB3 VSS 1.66f
CR95 TBB4 VSS 1.67f
CR96 TBB5 VSS 1.74f
CR97 TRIM0 VSS 0.25f
CR98 TRIM1 VSS 0.25f
CR99 TRIM2 VSS 0.25f
CR100 TRIM3 VSS 0.25f
CR101 TRIM4 VSS 0.25f
CR102 TRIM5 VSS 0.27f
CR103 VCORE VREF 0.39f
CR104 VCORE VSS 3.70f
CR105 VDD VREF 0.16f
CR106 VDD VSS 122.20f
CR107 VREF VSS 4.90f
.ends
