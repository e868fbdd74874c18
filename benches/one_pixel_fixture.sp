* One-pixel column fixture for the benches
.include benches/column_one_pixel.sp
.include benches/column_drive.sp

* senses of the periphery's, the full pixel's and the read line's sink currents
VSPER VDDA VDDAPER 0
VSPIX VDDAT VDDAP 0
VSSINK READ READSINK 0
IREF VDDAPER IREF 6u ; bench reference, counted with the periphery

* detector of the full pixel: 1 pF || 1 GOhm
CDET15 IN15 VDET 1p
RDET15 IN15 VDET 1G

* held inputs of the packet sources, each read as the charge into it
VIN0 IN0 0 1.0
VIN1 IN1 0 1.0
VIN2 IN2 0 1.0
VIN3 IN3 0 1.0
VIN4 IN4 0 1.0
VIN5 IN5 0 1.0
VIN6 IN6 0 1.0
VIN7 IN7 0 1.0
VIN8 IN8 0 1.0
VIN9 IN9 0 1.0
VIN10 IN10 0 1.0
VIN11 IN11 0 1.0
VIN12 IN12 0 1.0
VIN13 IN13 0 1.0
VIN14 IN14 0 1.0

* DAC's mirror node, a start for the operating point
.nodeset v(xcol.VGS1)={vdd-1.9}

* column, its read line loaded by the column's next stage
XCOL VDDA VDDAPER VDDAP VDDAT VDDM VDDL 0 READSINK VREF IREF CLK RST_N CLR_N SHIFT LOAD
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ ROW_STEP ROW_IN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 VOUT15 READ column_one_pixel
CCOL READ 0 1p
