* Column of packet sources
* Sixteen pixels' packet paths (packet source and level shifter) on the column's lines, with the periphery's
* DAC and reference. Each IN is held at 1.0 V by a source of its own, which reads the packet as
* the charge into it. The including bench sets trim, trim_prev and each pixel's pulse period
* (per0 to per15, in clocks; 0 is silent), pulse count (num0 to num15) and first pulse (start,
* a clock number, plus off0 to off15).
.include analog/column_lines.sp
.include analog/packet_path.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.func bit(c, k) {floor(c/pwr(2, k)) - 2*floor(c/pwr(2, k+1))}
.param clk=100n

* supplies, star-connected at the bench: VDDM feeds only the reference and the M1s
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vddl}
VREF VREF 0 1.0
IREF VDDA IREF 6u

* trim pins: static at trim, or moving from trim_prev to trim at 200 ns
VT4 TS4 0 PWL(0 {vdd*bit(trim_prev,4)} 200n {vdd*bit(trim_prev,4)} 201n {vdd*bit(trim,4)})
VT3 TS3 0 PWL(0 {vdd*bit(trim_prev,3)} 200n {vdd*bit(trim_prev,3)} 201n {vdd*bit(trim,3)})
VT2 TS2 0 PWL(0 {vdd*bit(trim_prev,2)} 200n {vdd*bit(trim_prev,2)} 201n {vdd*bit(trim,2)})
VT1 TS1 0 PWL(0 {vdd*bit(trim_prev,1)} 200n {vdd*bit(trim_prev,1)} 201n {vdd*bit(trim,1)})
VT0 TS0 0 PWL(0 {vdd*bit(trim_prev,0)} 200n {vdd*bit(trim_prev,0)} 201n {vdd*bit(trim,0)})
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

* periphery
XDAC VDDA 0 IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGS1 trim_dac
XREF VDDM VGS1 source_reference
.nodeset v(VGS1)={vdd-1.9}

* pixel 0
RA0 VDDA VDDA_0 {r_rail} ; rail pitch
RS0 0 VSS_0 {r_rail}
RM0 VDDM VDDM_0 {r_line}
RB0 VREF VB_0 {r_line}
CG0 VGS1 0 {c_pitch} ; wire estimate
VIN0 IN0 0 1.0
VP0 PS0 0 PULSE(0 {per0 > 0 ? vddl : 0} {(start + off0 + 0.5)*clk} 1n 1n {clk - 1n} {max(per0, 1)*clk} {num0})
RP0 PS0 PD0 1k
XB0 PULSE0 PD0 VDDL VSS_0 sg13g2_buf_2
XP0 VDDA_0 VDDM_0 VDDL VSS_0 VB_0 VGS1 PULSE0 IN0 packet_path

* pixel 1
RA1 VDDA_0 VDDA_1 {r_rail} ; rail pitch
RS1 VSS_0 VSS_1 {r_rail}
RM1 VDDM_0 VDDM_1 {r_line}
RB1 VB_0 VB_1 {r_line}
CG1 VGS1 0 {c_pitch} ; wire estimate
VIN1 IN1 0 1.0
VP1 PS1 0 PULSE(0 {per1 > 0 ? vddl : 0} {(start + off1 + 0.5)*clk} 1n 1n {clk - 1n} {max(per1, 1)*clk} {num1})
RP1 PS1 PD1 1k
XB1 PULSE1 PD1 VDDL VSS_1 sg13g2_buf_2
XP1 VDDA_1 VDDM_1 VDDL VSS_1 VB_1 VGS1 PULSE1 IN1 packet_path

* pixel 2
RA2 VDDA_1 VDDA_2 {r_rail} ; rail pitch
RS2 VSS_1 VSS_2 {r_rail}
RM2 VDDM_1 VDDM_2 {r_line}
RB2 VB_1 VB_2 {r_line}
CG2 VGS1 0 {c_pitch} ; wire estimate
VIN2 IN2 0 1.0
VP2 PS2 0 PULSE(0 {per2 > 0 ? vddl : 0} {(start + off2 + 0.5)*clk} 1n 1n {clk - 1n} {max(per2, 1)*clk} {num2})
RP2 PS2 PD2 1k
XB2 PULSE2 PD2 VDDL VSS_2 sg13g2_buf_2
XP2 VDDA_2 VDDM_2 VDDL VSS_2 VB_2 VGS1 PULSE2 IN2 packet_path

* pixel 3
RA3 VDDA_2 VDDA_3 {r_rail} ; rail pitch
RS3 VSS_2 VSS_3 {r_rail}
RM3 VDDM_2 VDDM_3 {r_line}
RB3 VB_2 VB_3 {r_line}
CG3 VGS1 0 {c_pitch} ; wire estimate
VIN3 IN3 0 1.0
VP3 PS3 0 PULSE(0 {per3 > 0 ? vddl : 0} {(start + off3 + 0.5)*clk} 1n 1n {clk - 1n} {max(per3, 1)*clk} {num3})
RP3 PS3 PD3 1k
XB3 PULSE3 PD3 VDDL VSS_3 sg13g2_buf_2
XP3 VDDA_3 VDDM_3 VDDL VSS_3 VB_3 VGS1 PULSE3 IN3 packet_path

* pixel 4
RA4 VDDA_3 VDDA_4 {r_rail} ; rail pitch
RS4 VSS_3 VSS_4 {r_rail}
RM4 VDDM_3 VDDM_4 {r_line}
RB4 VB_3 VB_4 {r_line}
CG4 VGS1 0 {c_pitch} ; wire estimate
VIN4 IN4 0 1.0
VP4 PS4 0 PULSE(0 {per4 > 0 ? vddl : 0} {(start + off4 + 0.5)*clk} 1n 1n {clk - 1n} {max(per4, 1)*clk} {num4})
RP4 PS4 PD4 1k
XB4 PULSE4 PD4 VDDL VSS_4 sg13g2_buf_2
XP4 VDDA_4 VDDM_4 VDDL VSS_4 VB_4 VGS1 PULSE4 IN4 packet_path

* pixel 5
RA5 VDDA_4 VDDA_5 {r_rail} ; rail pitch
RS5 VSS_4 VSS_5 {r_rail}
RM5 VDDM_4 VDDM_5 {r_line}
RB5 VB_4 VB_5 {r_line}
CG5 VGS1 0 {c_pitch} ; wire estimate
VIN5 IN5 0 1.0
VP5 PS5 0 PULSE(0 {per5 > 0 ? vddl : 0} {(start + off5 + 0.5)*clk} 1n 1n {clk - 1n} {max(per5, 1)*clk} {num5})
RP5 PS5 PD5 1k
XB5 PULSE5 PD5 VDDL VSS_5 sg13g2_buf_2
XP5 VDDA_5 VDDM_5 VDDL VSS_5 VB_5 VGS1 PULSE5 IN5 packet_path

* pixel 6
RA6 VDDA_5 VDDA_6 {r_rail} ; rail pitch
RS6 VSS_5 VSS_6 {r_rail}
RM6 VDDM_5 VDDM_6 {r_line}
RB6 VB_5 VB_6 {r_line}
CG6 VGS1 0 {c_pitch} ; wire estimate
VIN6 IN6 0 1.0
VP6 PS6 0 PULSE(0 {per6 > 0 ? vddl : 0} {(start + off6 + 0.5)*clk} 1n 1n {clk - 1n} {max(per6, 1)*clk} {num6})
RP6 PS6 PD6 1k
XB6 PULSE6 PD6 VDDL VSS_6 sg13g2_buf_2
XP6 VDDA_6 VDDM_6 VDDL VSS_6 VB_6 VGS1 PULSE6 IN6 packet_path

* pixel 7
RA7 VDDA_6 VDDA_7 {r_rail} ; rail pitch
RS7 VSS_6 VSS_7 {r_rail}
RM7 VDDM_6 VDDM_7 {r_line}
RB7 VB_6 VB_7 {r_line}
CG7 VGS1 0 {c_pitch} ; wire estimate
VIN7 IN7 0 1.0
VP7 PS7 0 PULSE(0 {per7 > 0 ? vddl : 0} {(start + off7 + 0.5)*clk} 1n 1n {clk - 1n} {max(per7, 1)*clk} {num7})
RP7 PS7 PD7 1k
XB7 PULSE7 PD7 VDDL VSS_7 sg13g2_buf_2
XP7 VDDA_7 VDDM_7 VDDL VSS_7 VB_7 VGS1 PULSE7 IN7 packet_path

* pixel 8
RA8 VDDA_7 VDDA_8 {r_rail} ; rail pitch
RS8 VSS_7 VSS_8 {r_rail}
RM8 VDDM_7 VDDM_8 {r_line}
RB8 VB_7 VB_8 {r_line}
CG8 VGS1 0 {c_pitch} ; wire estimate
VIN8 IN8 0 1.0
VP8 PS8 0 PULSE(0 {per8 > 0 ? vddl : 0} {(start + off8 + 0.5)*clk} 1n 1n {clk - 1n} {max(per8, 1)*clk} {num8})
RP8 PS8 PD8 1k
XB8 PULSE8 PD8 VDDL VSS_8 sg13g2_buf_2
XP8 VDDA_8 VDDM_8 VDDL VSS_8 VB_8 VGS1 PULSE8 IN8 packet_path

* pixel 9
RA9 VDDA_8 VDDA_9 {r_rail} ; rail pitch
RS9 VSS_8 VSS_9 {r_rail}
RM9 VDDM_8 VDDM_9 {r_line}
RB9 VB_8 VB_9 {r_line}
CG9 VGS1 0 {c_pitch} ; wire estimate
VIN9 IN9 0 1.0
VP9 PS9 0 PULSE(0 {per9 > 0 ? vddl : 0} {(start + off9 + 0.5)*clk} 1n 1n {clk - 1n} {max(per9, 1)*clk} {num9})
RP9 PS9 PD9 1k
XB9 PULSE9 PD9 VDDL VSS_9 sg13g2_buf_2
XP9 VDDA_9 VDDM_9 VDDL VSS_9 VB_9 VGS1 PULSE9 IN9 packet_path

* pixel 10
RA10 VDDA_9 VDDA_10 {r_rail} ; rail pitch
RS10 VSS_9 VSS_10 {r_rail}
RM10 VDDM_9 VDDM_10 {r_line}
RB10 VB_9 VB_10 {r_line}
CG10 VGS1 0 {c_pitch} ; wire estimate
VIN10 IN10 0 1.0
VP10 PS10 0 PULSE(0 {per10 > 0 ? vddl : 0} {(start + off10 + 0.5)*clk} 1n 1n {clk - 1n} {max(per10, 1)*clk} {num10})
RP10 PS10 PD10 1k
XB10 PULSE10 PD10 VDDL VSS_10 sg13g2_buf_2
XP10 VDDA_10 VDDM_10 VDDL VSS_10 VB_10 VGS1 PULSE10 IN10 packet_path

* pixel 11
RA11 VDDA_10 VDDA_11 {r_rail} ; rail pitch
RS11 VSS_10 VSS_11 {r_rail}
RM11 VDDM_10 VDDM_11 {r_line}
RB11 VB_10 VB_11 {r_line}
CG11 VGS1 0 {c_pitch} ; wire estimate
VIN11 IN11 0 1.0
VP11 PS11 0 PULSE(0 {per11 > 0 ? vddl : 0} {(start + off11 + 0.5)*clk} 1n 1n {clk - 1n} {max(per11, 1)*clk} {num11})
RP11 PS11 PD11 1k
XB11 PULSE11 PD11 VDDL VSS_11 sg13g2_buf_2
XP11 VDDA_11 VDDM_11 VDDL VSS_11 VB_11 VGS1 PULSE11 IN11 packet_path

* pixel 12
RA12 VDDA_11 VDDA_12 {r_rail} ; rail pitch
RS12 VSS_11 VSS_12 {r_rail}
RM12 VDDM_11 VDDM_12 {r_line}
RB12 VB_11 VB_12 {r_line}
CG12 VGS1 0 {c_pitch} ; wire estimate
VIN12 IN12 0 1.0
VP12 PS12 0 PULSE(0 {per12 > 0 ? vddl : 0} {(start + off12 + 0.5)*clk} 1n 1n {clk - 1n} {max(per12, 1)*clk} {num12})
RP12 PS12 PD12 1k
XB12 PULSE12 PD12 VDDL VSS_12 sg13g2_buf_2
XP12 VDDA_12 VDDM_12 VDDL VSS_12 VB_12 VGS1 PULSE12 IN12 packet_path

* pixel 13
RA13 VDDA_12 VDDA_13 {r_rail} ; rail pitch
RS13 VSS_12 VSS_13 {r_rail}
RM13 VDDM_12 VDDM_13 {r_line}
RB13 VB_12 VB_13 {r_line}
CG13 VGS1 0 {c_pitch} ; wire estimate
VIN13 IN13 0 1.0
VP13 PS13 0 PULSE(0 {per13 > 0 ? vddl : 0} {(start + off13 + 0.5)*clk} 1n 1n {clk - 1n} {max(per13, 1)*clk} {num13})
RP13 PS13 PD13 1k
XB13 PULSE13 PD13 VDDL VSS_13 sg13g2_buf_2
XP13 VDDA_13 VDDM_13 VDDL VSS_13 VB_13 VGS1 PULSE13 IN13 packet_path

* pixel 14
RA14 VDDA_13 VDDA_14 {r_rail} ; rail pitch
RS14 VSS_13 VSS_14 {r_rail}
RM14 VDDM_13 VDDM_14 {r_line}
RB14 VB_13 VB_14 {r_line}
CG14 VGS1 0 {c_pitch} ; wire estimate
VIN14 IN14 0 1.0
VP14 PS14 0 PULSE(0 {per14 > 0 ? vddl : 0} {(start + off14 + 0.5)*clk} 1n 1n {clk - 1n} {max(per14, 1)*clk} {num14})
RP14 PS14 PD14 1k
XB14 PULSE14 PD14 VDDL VSS_14 sg13g2_buf_2
XP14 VDDA_14 VDDM_14 VDDL VSS_14 VB_14 VGS1 PULSE14 IN14 packet_path

* pixel 15
RA15 VDDA_14 VDDA_15 {r_rail} ; rail pitch
RS15 VSS_14 VSS_15 {r_rail}
RM15 VDDM_14 VDDM_15 {r_line}
RB15 VB_14 VB_15 {r_line}
CG15 VGS1 0 {c_pitch} ; wire estimate
VIN15 IN15 0 1.0
VP15 PS15 0 PULSE(0 {per15 > 0 ? vddl : 0} {(start + off15 + 0.5)*clk} 1n 1n {clk - 1n} {max(per15, 1)*clk} {num15})
RP15 PS15 PD15 1k
XB15 PULSE15 PD15 VDDL VSS_15 sg13g2_buf_2
XP15 VDDA_15 VDDM_15 VDDL VSS_15 VB_15 VGS1 PULSE15 IN15 packet_path

