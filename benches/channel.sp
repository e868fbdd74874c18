* OBELS whole-channel residue run
.include benches/channel_fixture.sp
.param vref=1.0 iph=20n code=12452
.param trim=16 trim_prev=16
VREF VREFS 0 {vref}

* schedule, all on falling clock edges (multiples of 100 ns)
* (a) RST opens at ta with the photocurrent on; reads at ta+0.5u and ta+8.5u give the slope.
* The photocurrent stops, then 16 packets at 1.9 MHz walk VOUT back down the same window.
* CODE goes to 0 synchronously after the 16th pulse, so that pulse runs its full clock.
.param ta=3u ts0=3.5u ts1=11.5u tdark=11.6u tc1=12.0u tp0=12.5u trel_a=12.6u tstop_a=21.2u
+ tp1=22.1u
* (b) RST and RST_N open together at trel with the photocurrent on; CODE goes to 0 at trel+40u.
.param treset=22.3u tc2=22.5u tvres=24.2u trel=24.5u tstop=64.5u tread=64.8u tend=65.2u
* Each S/H window ends at a VOUT read. The follower's start kicks VOUT for about 0.3 us, so
* no window starts within 0.5 us before another read.
.param wsh=0.8u

* photocurrent
IPH IN VDET PWL(0 {iph} {tdark} {iph} {tdark+5n} 0 {treset} 0 {treset+5n} {iph})

* controls on falling clock edges, with 1 ns edges
VRSTN RSTNS 0 PWL(0 0 {trel_a} 0 {trel_a+1n} {vddl} {treset} {vddl} {treset+1n} 0 {trel} 0 {trel+1n} {vddl})
VRST RSTS 0 PWL(0 {vdd} {ta} {vdd} {ta+1n} 0 {treset} 0 {treset+1n} {vdd} {trel} {vdd} {trel+1n} 0)
VSMP SMPS 0 PWL(0 {vdd} 100n {vdd} 101n 0 {tp0-wsh} 0 {tp0-wsh+1n} {vdd} {tp0} {vdd} {tp0+1n} 0
+ {tp1-wsh} 0 {tp1-wsh+1n} {vdd} {tp1} {vdd} {tp1+1n} 0
+ {tvres-wsh} 0 {tvres-wsh+1n} {vdd} {tvres} {vdd} {tvres+1n} 0
+ {tread-wsh} 0 {tread-wsh+1n} {vdd} {tread} {vdd} {tread+1n} 0)
VSMPB SMPBS 0 PWL(0 0 100n 0 101n {vdd} {tp0-wsh} {vdd} {tp0-wsh+1n} 0 {tp0} 0 {tp0+1n} {vdd}
+ {tp1-wsh} {vdd} {tp1-wsh+1n} 0 {tp1} 0 {tp1+1n} {vdd}
+ {tvres-wsh} {vdd} {tvres-wsh+1n} 0 {tvres} 0 {tvres+1n} {vdd}
+ {tread-wsh} {vdd} {tread-wsh+1n} 0 {tread} 0 {tread+1n} {vdd})

* pulse code: on from tc1 to tstop_a and from tc2 to tstop
VEN EN 0 PWL(0 0 {tc1} 0 {tc1+1n} 1 {tstop_a} 1 {tstop_a+1n} 0 {tc2} 0 {tc2+1n} 1 {tstop} 1 {tstop+1n} 0)

.csparam ts0={ts0} ts1={ts1} tp0={tp0} tp1={tp1} tvres={tvres} tread={tread}
.csparam trel_a={trel_a} trel={trel} tstop={tstop} tend={tend} vdd_v={vdd} vddl_v={vddl}

.option reltol=1e-4 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(SHOUT) v(xch.PULSE) v(IN) i(VDDA) v(xch.NBIAS)
tran 2n $&tend 0 5n

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xch.NBIAS) at=1u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "channel: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* read VOUT and SHOUT, each in a quiet gap
meas tran va0 find v(VOUT) at=$&ts0
meas tran va1 find v(VOUT) at=$&ts1
meas tran vb0 find v(VOUT) at=$&tp0
meas tran vb1 find v(VOUT) at=$&tp1
meas tran vres0 find v(VOUT) at=$&tvres
meas tran vres1 find v(VOUT) at=$&tread
let tsb0 = tp0 + 0.5u
let tsb1 = tp1 + 0.5u
let tsres0 = tvres + 0.5u
let tsres1 = tread + 0.2u
meas tran sb0 find v(SHOUT) at=$&tsb0
meas tran sb1 find v(SHOUT) at=$&tsb1
meas tran sres0 find v(SHOUT) at=$&tsres0
meas tran sres1 find v(SHOUT) at=$&tsres1

* count pulses as PULSE integrated over each window, in full clocks at VDDL
meas tran qa integ v(xch.PULSE) from=$&trel_a to=$&tp1
meas tran qb integ v(xch.PULSE) from=$&trel to=$&tread
let half = vddl_v/2
meas tran tlast when v(xch.PULSE)=$&half fall=last
meas tran idda avg i(VDDA) from=0 to=$&tend

let pulses_a = qa/(vddl_v*100n)
let pulses_b = qb/(vddl_v*100n)
let t_slope0 = ts0
let t_slope1 = ts1
let t_release = trel
let t_read = tread
let gap_ns = (t_read - tlast)*1e9
let power_uw = -idda*vdd_v*1e6
print va0 va1 vb0 vb1 vres0 vres1 sb0 sb1 sres0 sres1 pulses_a pulses_b t_slope0 t_slope1 t_release t_read > channel_reads.txt
echo "analog_power_uw = $&power_uw"
echo "gap_to_read_ns = $&gap_ns"
.endc
.end
