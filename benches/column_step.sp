* OBELS column: every pixel's dark packet step through its S/H and the read line
.include benches/column_fixture.sp
* All sixteen pixels are whole and run the code. The codes go in first. The read gain of each
* pixel comes next, from a VREF step of -0.2 V with RST closed. Then four groups of four
* packets, each from reset: RST opens, the first read's SAMPLE falls, RST_N releases the
* accumulators, which fire their fourth carry 40 clocks later and are held again, and the
* second read's SAMPLE falls once the first readout has ended. After each SAMPLE falls the
* sixteen rows are read out onto the read line, one every nrow clocks, each 10 ns before the
* next step. Times are in clocks.
.param trim=16 code=6554 codefirst={code} codeword={code} clk=100n nrow=5
.param g0=40 g1=145 tvs=130 tve=235 a0=240 a1=440 a2=640 a3=840 tend={1040*clk}
.param trow={nrow*clk}

* clear, then 16 shifts and a load on the rising edges from 0.55 us
VCLRN CLRNS 0 PWL(0 0 0.3u 0 {0.3u+1n} {vddl})
VSHIFT SHIFTS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 2.1u {vddl} {2.1u+1n} 0)
VCODEA CODEAS 0 PWL(0 0 0.5u 0 {0.5u+1n} 1 0.6u 1 {0.6u+1n} 0)
VCODEB CODEBS 0 PWL(0 0 0.6u 0 {0.6u+1n} 1 2.1u 1 {2.1u+1n} 0)
VLOAD LOADS 0 PWL(0 0 2.1u 0 {2.1u+1n} {vddl} 2.2u {vddl} {2.2u+1n} 0)

* VREF step for the read gain
VREF VREFS 0 PWL(0 1.0 {tvs*clk} 1.0 {tvs*clk+10n} 0.8 {tve*clk} 0.8 {tve*clk+10n} 1.0)

* groups: RST opens at a+2, SAMPLE falls at a+10 and a+108, RST_N is released at a+11 and
* pulled at a+52, after the fourth carry; RST closes at a+109
VRST RSTS 0 PWL(0 {vdd}
+ {(a0+2)*clk} {vdd} {(a0+2)*clk+1n} 0 {(a0+109)*clk} 0 {(a0+109)*clk+1n} {vdd}
+ {(a1+2)*clk} {vdd} {(a1+2)*clk+1n} 0 {(a1+109)*clk} 0 {(a1+109)*clk+1n} {vdd}
+ {(a2+2)*clk} {vdd} {(a2+2)*clk+1n} 0 {(a2+109)*clk} 0 {(a2+109)*clk+1n} {vdd}
+ {(a3+2)*clk} {vdd} {(a3+2)*clk+1n} 0 {(a3+109)*clk} 0 {(a3+109)*clk+1n} {vdd})
VRSTN RSTNS 0 PWL(0 0
+ {(a0+11)*clk} 0 {(a0+11)*clk+1n} {vddl} {(a0+52)*clk} {vddl} {(a0+52)*clk+1n} 0
+ {(a1+11)*clk} 0 {(a1+11)*clk+1n} {vddl} {(a1+52)*clk} {vddl} {(a1+52)*clk+1n} 0
+ {(a2+11)*clk} 0 {(a2+11)*clk+1n} {vddl} {(a2+52)*clk} {vddl} {(a2+52)*clk+1n} 0
+ {(a3+11)*clk} 0 {(a3+11)*clk+1n} {vddl} {(a3+52)*clk} {vddl} {(a3+52)*clk+1n} 0)

* SAMPLE windows of 8 clocks ending at each sample; high at t = 0 for the hold node
VSMP SMPS 0 PWL(0 {vdd} {10*clk} {vdd} {10*clk+1n} 0
+ {(g0-8)*clk} 0 {(g0-8)*clk+1n} {vdd} {g0*clk} {vdd} {g0*clk+1n} 0
+ {(g1-8)*clk} 0 {(g1-8)*clk+1n} {vdd} {g1*clk} {vdd} {g1*clk+1n} 0
+ {(a0+2)*clk} 0 {(a0+2)*clk+1n} {vdd} {(a0+10)*clk} {vdd} {(a0+10)*clk+1n} 0 {(a0+100)*clk} 0 {(a0+100)*clk+1n} {vdd} {(a0+108)*clk} {vdd} {(a0+108)*clk+1n} 0
+ {(a1+2)*clk} 0 {(a1+2)*clk+1n} {vdd} {(a1+10)*clk} {vdd} {(a1+10)*clk+1n} 0 {(a1+100)*clk} 0 {(a1+100)*clk+1n} {vdd} {(a1+108)*clk} {vdd} {(a1+108)*clk+1n} 0
+ {(a2+2)*clk} 0 {(a2+2)*clk+1n} {vdd} {(a2+10)*clk} {vdd} {(a2+10)*clk+1n} 0 {(a2+100)*clk} 0 {(a2+100)*clk+1n} {vdd} {(a2+108)*clk} {vdd} {(a2+108)*clk+1n} 0
+ {(a3+2)*clk} 0 {(a3+2)*clk+1n} {vdd} {(a3+10)*clk} {vdd} {(a3+10)*clk+1n} 0 {(a3+100)*clk} 0 {(a3+100)*clk+1n} {vdd} {(a3+108)*clk} {vdd} {(a3+108)*clk+1n} 0)
ESMPB SMPBS 0 VOL='{vdd} - v(SMPS)'

* row token: in at the first step of each readout, then stepped 16 times, one clock each
VROWIN ROWINS 0 PWL(0 0
+ {(g0+2)*clk} 0 {(g0+2)*clk+1n} {vddl} {(g0+2+1)*clk} {vddl} {(g0+2+1)*clk+1n} 0
+ {(g1+2)*clk} 0 {(g1+2)*clk+1n} {vddl} {(g1+2+1)*clk} {vddl} {(g1+2+1)*clk+1n} 0
+ {(a0+12)*clk} 0 {(a0+12)*clk+1n} {vddl} {(a0+12+1)*clk} {vddl} {(a0+12+1)*clk+1n} 0
+ {(a0+110)*clk} 0 {(a0+110)*clk+1n} {vddl} {(a0+110+1)*clk} {vddl} {(a0+110+1)*clk+1n} 0
+ {(a1+12)*clk} 0 {(a1+12)*clk+1n} {vddl} {(a1+12+1)*clk} {vddl} {(a1+12+1)*clk+1n} 0
+ {(a1+110)*clk} 0 {(a1+110)*clk+1n} {vddl} {(a1+110+1)*clk} {vddl} {(a1+110+1)*clk+1n} 0
+ {(a2+12)*clk} 0 {(a2+12)*clk+1n} {vddl} {(a2+12+1)*clk} {vddl} {(a2+12+1)*clk+1n} 0
+ {(a2+110)*clk} 0 {(a2+110)*clk+1n} {vddl} {(a2+110+1)*clk} {vddl} {(a2+110+1)*clk+1n} 0
+ {(a3+12)*clk} 0 {(a3+12)*clk+1n} {vddl} {(a3+12+1)*clk} {vddl} {(a3+12+1)*clk+1n} 0
+ {(a3+110)*clk} 0 {(a3+110)*clk+1n} {vddl} {(a3+110+1)*clk} {vddl} {(a3+110+1)*clk+1n} 0)
VSTEP0 ROWSTEPS STEP1 PULSE(0 {vddl} {(g0+2)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP1 STEP1 STEP2 PULSE(0 {vddl} {(g1+2)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP2 STEP2 STEP3 PULSE(0 {vddl} {(a0+12)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP3 STEP3 STEP4 PULSE(0 {vddl} {(a0+110)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP4 STEP4 STEP5 PULSE(0 {vddl} {(a1+12)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP5 STEP5 STEP6 PULSE(0 {vddl} {(a1+110)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP6 STEP6 STEP7 PULSE(0 {vddl} {(a2+12)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP7 STEP7 STEP8 PULSE(0 {vddl} {(a2+110)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP8 STEP8 STEP9 PULSE(0 {vddl} {(a3+12)*clk} 1n 1n {clk-1n} {trow} 17)
VSTEP9 STEP9 0 PULSE(0 {vddl} {(a3+110)*clk} 1n 1n {clk-1n} {trow} 17)

* dark: no photocurrent, detector shunts at zero bias
.csparam clk={clk} trow={trow} tend={tend} vddl_v={vddl} g0={g0} g1={g1}
.csparam a0={a0} a1={a1} a2={a2} a3={a3}

.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(READ) v(xcol.NBIAS) v(xcol.PULSE_0) v(xcol.PULSE_15) v(xcol.VSS_0) v(xcol.VSS_15) v(VOUT0) v(VOUT1) v(VOUT2) v(VOUT3)
+ v(VOUT4) v(VOUT5) v(VOUT6) v(VOUT7) v(VOUT8) v(VOUT9) v(VOUT10) v(VOUT11) v(VOUT12) v(VOUT13)
+ v(VOUT14) v(VOUT15)
tran 2n $&tend 0 20n

* PULSE against its own pixel's ground, whose rail drop would count as pulse
let pulse0 = v(xcol.PULSE_0) - v(xcol.VSS_0)
let pulse15 = v(xcol.PULSE_15) - v(xcol.VSS_15)

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xcol.NBIAS) at=0.9u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "column_step: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* each group held four pulses on the two end pixels
let worst_count = 4
foreach g 0 1 2 3
  let w0 = (a$g + 11)*clk
  let w1 = (a$g + 52)*clk
  meas tran pa integ pulse0 from=$&w0 to=$&w1 > /dev/null
  meas tran pb integ pulse15 from=$&w0 to=$&w1 > /dev/null
  let count = pa/(vddl_v*clk)
  if abs(count - 4) > abs(worst_count - 4)
    let worst_count = count
  end
  let count = pb/(vddl_v*clk)
  if abs(count - 4) > abs(worst_count - 4)
    let worst_count = count
  end
end
if abs(worst_count - 4) > 0.05
  echo "column_step: a group held $&worst_count pulse-clocks, not 4 packets"
  quit 1
end

* each pixel's read gain and step, from the read line 10 ns before each next row step
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tr0 = (g0 + 2)*clk + ($k + 1)*trow - 10n
  let tr1 = (g1 + 2)*clk + ($k + 1)*trow - 10n
  let tv0 = g0*clk
  let tv1 = g1*clk
  meas tran vg0 find v(VOUT$k) at=$&tv0 > /dev/null
  meas tran vg1 find v(VOUT$k) at=$&tv1 > /dev/null
  meas tran rg0 find v(READ) at=$&tr0 > /dev/null
  meas tran rg1 find v(READ) at=$&tr1 > /dev/null
  let gain_$k = (rg0 - rg1)/(vg0 - vg1)
  let total = 0
  foreach g 0 1 2 3
    let t0 = (a$g + 12)*clk + ($k + 1)*trow - 10n
    let t1 = (a$g + 110)*clk + ($k + 1)*trow - 10n
    meas tran r0 find v(READ) at=$&t0 > /dev/null
    meas tran r1 find v(READ) at=$&t1 > /dev/null
    let total = total + r0 - r1
  end
  let step_$k = total/gain_$k/16*1e3
  echo "pixel $k: read gain $&gain_$k, step $&step_$k mV"
end
print step_0 step_1 step_2 step_3 step_4 step_5 step_6 step_7 step_8 step_9 step_10 step_11 step_12 step_13 step_14 step_15 > column_steps.txt
.endc
.end
