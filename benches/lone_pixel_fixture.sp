* Lone-pixel column fixture for the benches
.include benches/column_lone_pixel.sp
.include benches/column_drive.sp

* senses of the periphery's, the reference's, the pixel's and the read line's sink currents
VSPER VDDA VDDAPER 0
VSREF VDDM VDDMREF 0
VSPIX VDDAT VDDAP 0
VSSINK READ READSINK 0
IREF VDDAPER IREF 6u ; bench reference, counted with the periphery

* detector of the pixel: 1 pF || 1 GOhm
CDET15 IN15 VDET 1p
RDET15 IN15 VDET 1G

* DAC's mirror node, a start for the operating point
.nodeset v(xcol.VGS1)={vdd-1.9}

* column, its read line loaded by the column's next stage
XCOL VDDA VDDAPER VDDAP VDDAT VDDM VDDMREF VDDL 0 READSINK VREF IREF CLK RST_N CLR_N SHIFT LOAD
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ ROW_STEP ROW_IN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB
+ IN15 VOUT15 READ column_lone_pixel
CCOL READ 0 1p
