* Column with one pixel alone
* The column's periphery, lines and logic, with pixel 15 whole at the far end and no other
* pixel. The periphery's VDDA, the reference's VDDM, the pixel's VDDA and the read line's sink
* come out on ports of their own, so that the bench can read their currents.
.include analog/column_lines.sp
.include analog/pixel.sp
.include analog/periphery.sp
.subckt column_lone_pixel VDDA VDDAPER VDDAP VDDAT VDDM VDDMREF VDDL VSS READSINK VREF IREF CLK RST_N
+ CLR_N SHIFT LOAD
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ ROW_STEP ROW_IN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB
+ IN15 VOUT15 READ

* periphery
XPER VDDAPER VDDMREF VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGS1 NBIAS NCAS PCAS PBIAS READSINK VREF
+ VDDL RST SAMPLE SAMPLEB periphery

* column logic
AIN [CLK RST_N CLR_N SHIFT LOAD CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ROW_STEP ROW_IN] [DCLK DRST_N DCLR_N DSHIFT DLOAD DC15 DC14
+ DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DROW_STEP DROW_IN] logic_in
ALOG [DCLK DRST_N DCLR_N DSHIFT DLOAD DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3
+ DC2 DC1 DC0 DROW_STEP DROW_IN] [DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2
+ DP1 DP0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0] null column_logic
AOUT [DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DR15 DR14 DR13 DR12
+ DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0] [PQ15 PQ14 PQ13 PQ12 PQ11 PQ10 PQ9 PQ8 PQ7
+ PQ6 PQ5 PQ4 PQ3 PQ2 PQ1 PQ0 RQ15 RQ14 RQ13 RQ12 RQ11 RQ10 RQ9 RQ8 RQ7 RQ6 RQ5 RQ4 RQ3 RQ2 RQ1
+ RQ0] logic_out
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"]

* lines along the column

* pixel 0
RA0 VDDA VDDA_0 {r_rail}
RS0 VSS VSS_0 {r_rail}
RM0 VDDM VDDM_0 {r_line}
RB0 VREF VREF_0 {r_line}
RR0 READ READ_0 {r_line}
CG0 VGS1 VSS {c_pitch} ; wire estimate
CN0 NBIAS VSS {c_pitch} ; wire estimate
CR0 READ_0 VSS {c_pitch} ; wire estimate

* pixel 1
RA1 VDDA_0 VDDA_1 {r_rail}
RS1 VSS_0 VSS_1 {r_rail}
RM1 VDDM_0 VDDM_1 {r_line}
RB1 VREF_0 VREF_1 {r_line}
RR1 READ_0 READ_1 {r_line}
CG1 VGS1 VSS {c_pitch} ; wire estimate
CN1 NBIAS VSS {c_pitch} ; wire estimate
CR1 READ_1 VSS {c_pitch} ; wire estimate

* pixel 2
RA2 VDDA_1 VDDA_2 {r_rail}
RS2 VSS_1 VSS_2 {r_rail}
RM2 VDDM_1 VDDM_2 {r_line}
RB2 VREF_1 VREF_2 {r_line}
RR2 READ_1 READ_2 {r_line}
CG2 VGS1 VSS {c_pitch} ; wire estimate
CN2 NBIAS VSS {c_pitch} ; wire estimate
CR2 READ_2 VSS {c_pitch} ; wire estimate

* pixel 3
RA3 VDDA_2 VDDA_3 {r_rail}
RS3 VSS_2 VSS_3 {r_rail}
RM3 VDDM_2 VDDM_3 {r_line}
RB3 VREF_2 VREF_3 {r_line}
RR3 READ_2 READ_3 {r_line}
CG3 VGS1 VSS {c_pitch} ; wire estimate
CN3 NBIAS VSS {c_pitch} ; wire estimate
CR3 READ_3 VSS {c_pitch} ; wire estimate

* pixel 4
RA4 VDDA_3 VDDA_4 {r_rail}
RS4 VSS_3 VSS_4 {r_rail}
RM4 VDDM_3 VDDM_4 {r_line}
RB4 VREF_3 VREF_4 {r_line}
RR4 READ_3 READ_4 {r_line}
CG4 VGS1 VSS {c_pitch} ; wire estimate
CN4 NBIAS VSS {c_pitch} ; wire estimate
CR4 READ_4 VSS {c_pitch} ; wire estimate

* pixel 5
RA5 VDDA_4 VDDA_5 {r_rail}
RS5 VSS_4 VSS_5 {r_rail}
RM5 VDDM_4 VDDM_5 {r_line}
RB5 VREF_4 VREF_5 {r_line}
RR5 READ_4 READ_5 {r_line}
CG5 VGS1 VSS {c_pitch} ; wire estimate
CN5 NBIAS VSS {c_pitch} ; wire estimate
CR5 READ_5 VSS {c_pitch} ; wire estimate

* pixel 6
RA6 VDDA_5 VDDA_6 {r_rail}
RS6 VSS_5 VSS_6 {r_rail}
RM6 VDDM_5 VDDM_6 {r_line}
RB6 VREF_5 VREF_6 {r_line}
RR6 READ_5 READ_6 {r_line}
CG6 VGS1 VSS {c_pitch} ; wire estimate
CN6 NBIAS VSS {c_pitch} ; wire estimate
CR6 READ_6 VSS {c_pitch} ; wire estimate

* pixel 7
RA7 VDDA_6 VDDA_7 {r_rail}
RS7 VSS_6 VSS_7 {r_rail}
RM7 VDDM_6 VDDM_7 {r_line}
RB7 VREF_6 VREF_7 {r_line}
RR7 READ_6 READ_7 {r_line}
CG7 VGS1 VSS {c_pitch} ; wire estimate
CN7 NBIAS VSS {c_pitch} ; wire estimate
CR7 READ_7 VSS {c_pitch} ; wire estimate

* pixel 8
RA8 VDDA_7 VDDA_8 {r_rail}
RS8 VSS_7 VSS_8 {r_rail}
RM8 VDDM_7 VDDM_8 {r_line}
RB8 VREF_7 VREF_8 {r_line}
RR8 READ_7 READ_8 {r_line}
CG8 VGS1 VSS {c_pitch} ; wire estimate
CN8 NBIAS VSS {c_pitch} ; wire estimate
CR8 READ_8 VSS {c_pitch} ; wire estimate

* pixel 9
RA9 VDDA_8 VDDA_9 {r_rail}
RS9 VSS_8 VSS_9 {r_rail}
RM9 VDDM_8 VDDM_9 {r_line}
RB9 VREF_8 VREF_9 {r_line}
RR9 READ_8 READ_9 {r_line}
CG9 VGS1 VSS {c_pitch} ; wire estimate
CN9 NBIAS VSS {c_pitch} ; wire estimate
CR9 READ_9 VSS {c_pitch} ; wire estimate

* pixel 10
RA10 VDDA_9 VDDA_10 {r_rail}
RS10 VSS_9 VSS_10 {r_rail}
RM10 VDDM_9 VDDM_10 {r_line}
RB10 VREF_9 VREF_10 {r_line}
RR10 READ_9 READ_10 {r_line}
CG10 VGS1 VSS {c_pitch} ; wire estimate
CN10 NBIAS VSS {c_pitch} ; wire estimate
CR10 READ_10 VSS {c_pitch} ; wire estimate

* pixel 11
RA11 VDDA_10 VDDA_11 {r_rail}
RS11 VSS_10 VSS_11 {r_rail}
RM11 VDDM_10 VDDM_11 {r_line}
RB11 VREF_10 VREF_11 {r_line}
RR11 READ_10 READ_11 {r_line}
CG11 VGS1 VSS {c_pitch} ; wire estimate
CN11 NBIAS VSS {c_pitch} ; wire estimate
CR11 READ_11 VSS {c_pitch} ; wire estimate

* pixel 12
RA12 VDDA_11 VDDA_12 {r_rail}
RS12 VSS_11 VSS_12 {r_rail}
RM12 VDDM_11 VDDM_12 {r_line}
RB12 VREF_11 VREF_12 {r_line}
RR12 READ_11 READ_12 {r_line}
CG12 VGS1 VSS {c_pitch} ; wire estimate
CN12 NBIAS VSS {c_pitch} ; wire estimate
CR12 READ_12 VSS {c_pitch} ; wire estimate

* pixel 13
RA13 VDDA_12 VDDA_13 {r_rail}
RS13 VSS_12 VSS_13 {r_rail}
RM13 VDDM_12 VDDM_13 {r_line}
RB13 VREF_12 VREF_13 {r_line}
RR13 READ_12 READ_13 {r_line}
CG13 VGS1 VSS {c_pitch} ; wire estimate
CN13 NBIAS VSS {c_pitch} ; wire estimate
CR13 READ_13 VSS {c_pitch} ; wire estimate

* pixel 14
RA14 VDDA_13 VDDA_14 {r_rail}
RS14 VSS_13 VSS_14 {r_rail}
RM14 VDDM_13 VDDM_14 {r_line}
RB14 VREF_13 VREF_14 {r_line}
RR14 READ_13 READ_14 {r_line}
CG14 VGS1 VSS {c_pitch} ; wire estimate
CN14 NBIAS VSS {c_pitch} ; wire estimate
CR14 READ_14 VSS {c_pitch} ; wire estimate

* pixel 15
RA15 VDDA_14 VDDAT {r_rail} ; to the full pixel through the bench's sense
RS15 VSS_14 VSS_15 {r_rail}
RM15 VDDM_14 VDDM_15 {r_line}
RB15 VREF_14 VREF_15 {r_line}
RR15 READ_14 READ_15 {r_line}
* the tile's extraction carries its own pitch of the lines
XDP15 PULSE_15 PQ15 VDDL VSS_15 sg13g2_buf_2
XDR15 ROW_15 RQ15 VDDL VSS_15 sg13g2_buf_2
XP15 VDDAP VDDM_15 VDDL VSS_15 VREF_15 VGS1 NBIAS NCAS PCAS RST SAMPLE SAMPLEB PULSE_15
+ ROW_15 IN15 VOUT15 READ_15 pixel
.ends column_lone_pixel
