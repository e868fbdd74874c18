* OBELS reset release on the channel
.include benches/channel_fixture.sp
.param vref=1.0 iph=20n code=0
.param trim=16 trim_prev=16

* schedule, on falling clock edges
* RST opens at trel under the photocurrent, and VOUT is read 0.4 us later against the ramp
* drawn back to the opening, its slope from 0.4 to 2.4 us. RST closes again with the
* photocurrent off and opens in the dark at trel2, where VOUT carries the switch's charge alone.
* No S/H window ends near either opening: its follower's turn-off moves NBIAS, hence IN.
.param trel=3u treset=5.6u trel2=8u tend=9.2u
VREF VREFS 0 {vref}
IPH IN VDET PWL(0 {iph} {treset} {iph} {treset+5n} 0)
VRSTN RSTNS 0 0
VRST RSTS 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0 {treset} 0 {treset+1n} {vdd} {trel2} {vdd} {trel2+1n} 0)
VSMP SMPS 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VSMPB SMPBS 0 PWL(0 0 100n 0 101n {vdd})
VEN EN 0 0

.csparam trel={trel} trel2={trel2} tend={tend} iph_a={iph}

.option reltol=1e-4 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(IN) v(xch.NBIAS)
tran 1n $&tend 0 2n

* bias check first
meas tran vnbias find v(xch.NBIAS) at=1u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "release: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* under the photocurrent
let t0 = trel - 0.2u
let t1 = trel - 0.05u
let ta = trel + 0.4u
let tb = trel + 2.4u
meas tran v_reset avg v(VOUT) from=$&t0 to=$&t1
meas tran in_reset avg v(IN) from=$&t0 to=$&t1
meas tran va find v(VOUT) at=$&ta
meas tran vb find v(VOUT) at=$&tb
meas tran in_a find v(IN) at=$&ta
let slope = (vb - va)/(tb - ta)
if slope < 0.5*iph_a/200f
  echo "release: VOUT did not ramp after the opening"
  quit 1
end
let release_mv = (va - v_reset - slope*0.4u)*1e3

* in the dark
let t2 = trel2 - 0.2u
let t3 = trel2 - 0.05u
let tc = trel2 + 0.4u
let td = trel2 + 1.2u
meas tran v_reset2 avg v(VOUT) from=$&t2 to=$&t3
meas tran vc find v(VOUT) at=$&tc
meas tran vd find v(VOUT) at=$&td
let release_dark_mv = (vc - v_reset2)*1e3
let drift_dark_mv = (vd - vc)*1e3

* charge at 200 fF, 0.1 fC a 0.5 mV
let release_fc = release_mv*0.2
let release_charge_fc = release_dark_mv*0.2
let ramp_lag_mv = release_mv - release_dark_mv
let in_move_mv = (in_a - in_reset)*1e3
echo "release_mv = $&release_mv"
echo "release_fc = $&release_fc"
echo "release_dark_mv = $&release_dark_mv"
echo "release_charge_fc = $&release_charge_fc"
echo "ramp_lag_mv = $&ramp_lag_mv"
echo "drift_dark_mv = $&drift_dark_mv"
echo "in_move_mv = $&in_move_mv"
.endc
.end
