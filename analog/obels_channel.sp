* OBELS pixel channel
.subckt obels_channel VDDA VDDL VSS VREF IREF CLK RST_N
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB IN VOUT SHOUT

* integrator
XBIAS VDDA VSS NBIAS NCAS PCAS PBIAS ctia_bias
XCTIA VDDA VSS IN VOUT VREF RST NBIAS NCAS PCAS PBIAS ctia

* packet path
XLS VDDA VDDL VSS PULSE PH PHB level_shifter
XSUB VDDA IN VREF PH PHB VGS1 subtractor
XDAC VDDA VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGS1 trim_dac

* output
XSH VDDA VSS VOUT SAMPLE SAMPLEB NBIAS SHOUT sample_hold

* phase accumulator
* The RTL runs in Icarus through d_cosim; its output register drives PULSE through a kit
* buffer on VDDL, standing for the synthesised cell that drives the level shifter.
AIN [CLK RST_N CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0] [DCLK DRST_N DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1
+ DC0] logic_in
AACC [DCLK DRST_N DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0] [DPULSE]
+ null pfm_accumulator
AOUT [DPULSE] [PULSE_Q] logic_out
XDRV PULSE PULSE_Q VDDL VSS sg13g2_buf_2
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n
.model pfm_accumulator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pfm_accumulator.vvp"]

* wires between blocks
Cw_PULSE PULSE VSS 5f ; wire estimate
Cw_PH PH VSS 5f ; wire estimate
Cw_PHB PHB VSS 5f ; wire estimate
Cw_IN IN VSS 5f ; wire estimate
Cw_VOUT VOUT VSS 10f ; wire estimate
Cw_NBIAS NBIAS VSS 10f ; wire estimate
.ends obels_channel
