* Column fixture for the benches
.include analog/obels_column.sp
.include benches/column_drive.sp
IREF VDDA IREF 6u ; bench reference, fed from VDDA so it counts in the power

* detectors: 1 pF || 1 GOhm
CDET0 IN0 VDET 1p
RDET0 IN0 VDET 1G
CDET1 IN1 VDET 1p
RDET1 IN1 VDET 1G
CDET2 IN2 VDET 1p
RDET2 IN2 VDET 1G
CDET3 IN3 VDET 1p
RDET3 IN3 VDET 1G
CDET4 IN4 VDET 1p
RDET4 IN4 VDET 1G
CDET5 IN5 VDET 1p
RDET5 IN5 VDET 1G
CDET6 IN6 VDET 1p
RDET6 IN6 VDET 1G
CDET7 IN7 VDET 1p
RDET7 IN7 VDET 1G
CDET8 IN8 VDET 1p
RDET8 IN8 VDET 1G
CDET9 IN9 VDET 1p
RDET9 IN9 VDET 1G
CDET10 IN10 VDET 1p
RDET10 IN10 VDET 1G
CDET11 IN11 VDET 1p
RDET11 IN11 VDET 1G
CDET12 IN12 VDET 1p
RDET12 IN12 VDET 1G
CDET13 IN13 VDET 1p
RDET13 IN13 VDET 1G
CDET14 IN14 VDET 1p
RDET14 IN14 VDET 1G
CDET15 IN15 VDET 1p
RDET15 IN15 VDET 1G

* DAC's mirror node, a start for the operating point
.nodeset v(xcol.VGS1)={vdd-1.9}

* column, its read line loaded by the column's next stage
XCOL VDDA VDDM VDDL 0 VREF IREF CLK RST_N CLR_N SHIFT LOAD
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ ROW_STEP ROW_IN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VOUT8 VOUT9 VOUT10 VOUT11 VOUT12 VOUT13 VOUT14 VOUT15
+ READ obels_column
CCOL READ 0 1p
