* OBELS column: a pixel's dark packet step through its S/H and the read line
.include benches/lone_pixel_fixture.sp
* The pixel at the column's far end runs the code, selected onto the read line. The codes and
* the row token go in first. The read gain comes next, from a VREF step of -0.2 V with RST
* closed and the reads' SAMPLE timing. Then four groups of four packets, each from reset: RST
* opens, the first read's SAMPLE falls, RST_N releases the accumulators, which fire their
* fourth carry 40 clocks later and are held again, and the second read's SAMPLE falls 8 clocks
* after that. Each read is taken on the read line 5 clocks after its SAMPLE falls.
.param trim=16 code=6554 codefirst={code} codeword={code} clk=100n
.param tg0=4u tg1=6u tvs=4.6u a0=7u glen=62
.param a1={a0 + glen*clk} a2={a0 + 2*glen*clk} a3={a0 + 3*glen*clk} tend={a0 + 4*glen*clk + 5*clk}

* clear, then 16 shifts and a load on the rising edges from 0.55 us, and the token stepped to
* pixel 15 on the same edges
VCLRN CLRNS 0 PWL(0 0 0.3u 0 {0.3u+1n} {vddl})
VSHIFT SHIFTS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 2.1u {vddl} {2.1u+1n} 0)
VCODEA CODEAS 0 PWL(0 0 0.5u 0 {0.5u+1n} 1 0.6u 1 {0.6u+1n} 0)
VCODEB CODEBS 0 PWL(0 0 0.6u 0 {0.6u+1n} 1 2.1u 1 {2.1u+1n} 0)
VLOAD LOADS 0 PWL(0 0 2.1u 0 {2.1u+1n} {vddl} 2.2u {vddl} {2.2u+1n} 0)
VROWSTEP ROWSTEPS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 2.1u {vddl} {2.1u+1n} 0)
VROWIN ROWINS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 0.6u {vddl} {0.6u+1n} 0)

* VREF step for the read gain
VREF VREFS 0 PWL(0 1.0 {tvs} 1.0 {tvs+10n} 0.8 {tg1+5*clk} 0.8 {tg1+5*clk+10n} 1.0)

* groups: RST opens at a+2, SAMPLE falls at a+10 and a+59, RST_N is released at a+11 and
* pulled at a+52, after the fourth carry (a+11 + 40 clocks, one clock wide); RST closes at a+60
.param o1=2 s0=10 r0=11 r1=52 s1=59 o2=60
VRST RSTS 0 PWL(0 {vdd}
+ {a0+o1*clk} {vdd} {a0+o1*clk+1n} 0 {a0+o2*clk} 0 {a0+o2*clk+1n} {vdd}
+ {a1+o1*clk} {vdd} {a1+o1*clk+1n} 0 {a1+o2*clk} 0 {a1+o2*clk+1n} {vdd}
+ {a2+o1*clk} {vdd} {a2+o1*clk+1n} 0 {a2+o2*clk} 0 {a2+o2*clk+1n} {vdd}
+ {a3+o1*clk} {vdd} {a3+o1*clk+1n} 0 {a3+o2*clk} 0 {a3+o2*clk+1n} {vdd})
VRSTN RSTNS 0 PWL(0 0
+ {a0+r0*clk} 0 {a0+r0*clk+1n} {vddl} {a0+r1*clk} {vddl} {a0+r1*clk+1n} 0
+ {a1+r0*clk} 0 {a1+r0*clk+1n} {vddl} {a1+r1*clk} {vddl} {a1+r1*clk+1n} 0
+ {a2+r0*clk} 0 {a2+r0*clk+1n} {vddl} {a2+r1*clk} {vddl} {a2+r1*clk+1n} 0
+ {a3+r0*clk} 0 {a3+r0*clk+1n} {vddl} {a3+r1*clk} {vddl} {a3+r1*clk+1n} 0)

* SAMPLE windows of 8 clocks ending at each read's fall; high at t = 0 for the hold node
VSMP SMPS 0 PWL(0 {vdd} 1u {vdd} {1u+1n} 0
+ {tg0-8*clk} 0 {tg0-8*clk+1n} {vdd} {tg0} {vdd} {tg0+1n} 0
+ {tg1-8*clk} 0 {tg1-8*clk+1n} {vdd} {tg1} {vdd} {tg1+1n} 0
+ {a0+o1*clk} 0 {a0+o1*clk+1n} {vdd} {a0+s0*clk} {vdd} {a0+s0*clk+1n} 0 {a0+(s1-8)*clk} 0 {a0+(s1-8)*clk+1n} {vdd} {a0+s1*clk} {vdd} {a0+s1*clk+1n} 0
+ {a1+o1*clk} 0 {a1+o1*clk+1n} {vdd} {a1+s0*clk} {vdd} {a1+s0*clk+1n} 0 {a1+(s1-8)*clk} 0 {a1+(s1-8)*clk+1n} {vdd} {a1+s1*clk} {vdd} {a1+s1*clk+1n} 0
+ {a2+o1*clk} 0 {a2+o1*clk+1n} {vdd} {a2+s0*clk} {vdd} {a2+s0*clk+1n} 0 {a2+(s1-8)*clk} 0 {a2+(s1-8)*clk+1n} {vdd} {a2+s1*clk} {vdd} {a2+s1*clk+1n} 0
+ {a3+o1*clk} 0 {a3+o1*clk+1n} {vdd} {a3+s0*clk} {vdd} {a3+s0*clk+1n} 0 {a3+(s1-8)*clk} 0 {a3+(s1-8)*clk+1n} {vdd} {a3+s1*clk} {vdd} {a3+s1*clk+1n} 0)
ESMPB SMPBS 0 VOL='{vdd} - v(SMPS)'

* dark: no photocurrent, detector shunt at zero bias
IPH IN15 VDET 0

.csparam a0={a0} a1={a1} a2={a2} a3={a3} clk={clk} tg0={tg0} tg1={tg1} tend={tend} vddl_v={vddl}
.csparam s0={s0} s1={s1}

* KLU lost the operating point of this one-pixel deck at -20 C (tt and ff); Sparse finds it.
.option reltol=1e-4 method=gear gmin=1e-15 sparse
.control
set num_threads=1
set numdgt=10
save v(READ) v(VOUT15) v(xcol.PULSE_15) v(xcol.VSS_15) v(xcol.NBIAS)
tran 2n $&tend 0 20n

* PULSE against its own pixel's ground, whose rail drop would count as pulse
let pulse15 = v(xcol.PULSE_15) - v(xcol.VSS_15)

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xcol.NBIAS) at=0.9u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "lone_pixel_step: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* read gain from the VREF step
let th0 = tg0 + 5*clk
let th1 = tg1 + 5*clk
meas tran vg0 find v(VOUT15) at=$&tg0
meas tran vg1 find v(VOUT15) at=$&tg1
meas tran rg0 find v(READ) at=$&th0
meas tran rg1 find v(READ) at=$&th1
let read_gain = (rg0 - rg1)/(vg0 - vg1)
if (read_gain < 0.5) | (read_gain > 1.5)
  echo "lone_pixel_step: read gain $&read_gain is out of its range"
  quit 1
end

* each group's two reads on the read line and on VOUT, and its pulse count
let total_read = 0
let total_vout = 0
let worst_count = 4
foreach g 0 1 2 3
  let tg = a$g
  let t0 = tg + s0*clk
  let t1 = tg + s1*clk
  let h0 = t0 + 5*clk
  let h1 = t1 + 5*clk
  let w0 = tg + 11*clk
  let w1 = tg + 52*clk
  meas tran v0_$g find v(VOUT15) at=$&t0
  meas tran v1_$g find v(VOUT15) at=$&t1
  meas tran r0_$g find v(READ) at=$&h0
  meas tran r1_$g find v(READ) at=$&h1
  meas tran pc_$g integ pulse15 from=$&w0 to=$&w1
  let count = pc_$g/(vddl_v*clk)
  if abs(count - 4) > abs(worst_count - 4)
    let worst_count = count
  end
  let total_read = total_read + r0_$g - r1_$g
  let total_vout = total_vout + v0_$g - v1_$g
end
if abs(worst_count - 4) > 0.05
  echo "lone_pixel_step: a group held $&worst_count pulse-clocks, not 4 packets"
  quit 1
end

let step_mv = total_read/read_gain/16*1e3
let vout_step_mv = total_vout/16*1e3
echo "read_gain = $&read_gain"
echo "step_mv = $&step_mv"
echo "vout_step_mv = $&vout_step_mv"
print read_gain step_mv vout_step_mv > lone_pixel_reads.txt
.endc
.end
