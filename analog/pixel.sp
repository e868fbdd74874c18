* OBELS column pixel
.include analog/packet_path.sp
.subckt pixel VDDA VDDM VDDL VSS VREF VGS1 NBIAS NCAS PCAS PBIAS RST SAMPLE SAMPLEB PULSE ROW
+ IN VOUT READ

* integrator
XCTIA VDDA VSS IN VOUT VREF RST NBIAS NCAS PCAS PBIAS ctia

* packet path
XPATH VDDA VDDM VDDL VSS VREF VGS1 PULSE IN packet_path

* output and row select
* The row select's 3.3 V driver is a second level shifter, since the read line spans about
* 0.75 to 2.0 V and a 1.2 V gate cannot pass it.
XSH VDDA VSS VOUT SAMPLE SAMPLEB NBIAS SEL SELB READ sample_hold_select
XRS VDDA VDDL VSS ROW SEL SELB level_shifter

* wires between blocks
Cw_IN IN VSS 5f ; wire estimate
Cw_VOUT VOUT VSS 10f ; wire estimate
Cw_ROW ROW VSS 5f ; wire estimate
Cw_SEL SEL VSS 5f ; wire estimate
Cw_SELB SELB VSS 5f ; wire estimate
.ends pixel
