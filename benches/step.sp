* OBELS dark packet step at 1 MHz
.include benches/channel_fixture.sp
* One pulse before the first group and one between groups: the trim code is static here, so
* nothing needs the 10 us that a TRIM change does. The step read the same to 0.1 uV with 10 and 2.
.param vref=1.0 code=6554 p=10 npre=1 nb=1 nidle=0
.param trim=16 trim_prev=16
VREF VREFS 0 {vref}
.include benches/packet_groups.sp

* dark: no photocurrent, detector shunt at zero bias
IPH IN VDET 0
.csparam vref_v={vref}

* KLU runs this deck in two thirds of Sparse's time, with the same step to 1 uV.
.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(SHOUT) v(xch.PULSE) v(xch.NBIAS)
tran 2n $&tend 0 20n

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xch.NBIAS) at=0.4u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "step: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* read each group before its first and after its fourth packet, on VOUT and on SHOUT
let total = 0
let lowest = 10
let worst_count = 4
foreach g 0 1 2 3
  let tg = a$g
  let t0 = tg + 10*clk
  let t1 = tg + 19*clk + q
  let h0 = t0 + 5*clk
  let h1 = t1 + 5*clk
  let w0 = tg + 11*clk
  let w1 = tg + 13*clk + q
  meas tran v0_$g find v(VOUT) at=$&t0
  meas tran v1_$g find v(VOUT) at=$&t1
  meas tran s0_$g find v(SHOUT) at=$&h0
  meas tran s1_$g find v(SHOUT) at=$&h1
  meas tran pc_$g integ v(xch.PULSE) from=$&w0 to=$&w1
  let count = pc_$g/(vddl_v*clk)
  if abs(count - 4) > abs(worst_count - 4)
    let worst_count = count
  end
  let total = total + v0_$g - v1_$g
  if v1_$g < lowest
    let lowest = v1_$g
  end
end
if abs(worst_count - 4) > 0.05
  echo "step: a group held $&worst_count pulse-clocks, not 4 packets"
  quit 1
end

let step_mv = total/16*1e3
let excursion_mv = (vref_v - lowest)*1e3
print v0_0 v1_0 v0_1 v1_1 v0_2 v1_2 v0_3 v1_3 s0_0 s1_0 s0_1 s1_1 s0_2 s1_2 s0_3 s1_3 > packet_reads.txt
echo "step_mv = $&step_mv"
echo "group_excursion_mv = $&excursion_mv"
.endc
.end
