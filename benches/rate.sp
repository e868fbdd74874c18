* OBELS packet step at 1 MHz and 5 MHz
.include benches/channel_fixture.sp
.param vref=1.0 code=6554 p=10 npre=10 nb=10
.param trim=16 trim_prev=16
VREF VREFS 0 {vref}
.include benches/packet_groups.sp

* dark: no photocurrent, detector shunt at zero bias
IPH IN VDET 0

.option reltol=1e-4 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(xch.PULSE) v(xch.NBIAS) v(xch.VGS1)

* run 1 MHz, then 5 MHz; pulses run at the test rate for 10 us with RST closed before
* every group, so M1's gate has settled at that rate
foreach rate 1 5
  if $rate = 5
    alterparam code=32768
    alterparam p=2
    alterparam npre=50
    alterparam nb=50
    reset
  end
  tran 2n $&tend 0 20n

  meas tran vnbias_$rate find v(xch.NBIAS) at=0.4u
  let bias_now = vnbias_$rate
  if (bias_now < 0.4) | (bias_now > 1.5)
    echo "rate: CTIA bias is dead, NBIAS = $&bias_now V"
    quit 1
  end

  let total = 0
  let gate = 0
  let worst_count = 4
  foreach g 0 1 2 3
    let tg = a$g
    let t0 = tg + 10*clk
    let t1 = tg + 19*clk + q
    let w0 = tg + 11*clk
    let w1 = tg + 13*clk + q
    meas tran v0_$rate$g find v(VOUT) at=$&t0
    meas tran v1_$rate$g find v(VOUT) at=$&t1
    meas tran pc_$rate$g integ v(xch.PULSE) from=$&w0 to=$&w1
    meas tran vg_$rate$g avg v(xch.VGS1) from=$&w0 to=$&w1
    let count = pc_$rate$g/(vddl_v*clk)
    if abs(count - 4) > abs(worst_count - 4)
      let worst_count = count
    end
    let total = total + v0_$rate$g - v1_$rate$g
    let gate = gate + vg_$rate$g/4
  end
  if abs(worst_count - 4) > 0.05
    echo "rate: a group at $rate MHz held $&worst_count pulse-clocks, not 4 packets"
    quit 1
  end
  let step_$rate = total/16
  let gate_$rate = gate
end

let p1_mv = step_1*1e3
let p5_mv = step_5*1e3
let change_pct = abs(step_5 - step_1)/step_1*100
let gate_shift_uv = (gate_5 - gate_1)*1e6
echo "p1_mv = $&p1_mv"
echo "p5_mv = $&p5_mv"
echo "change_pct = $&change_pct"
echo "gate_shift_uv = $&gate_shift_uv"
.endc
.end
