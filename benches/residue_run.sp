* Residue run: sources and reads
* The including bench sets vref, iph, code, trim and trim_prev and the schedule: the slope
* window ts0 to ts1, tdark, the walk-back window tc1, tp0, trel_a, tstop_a and tp1, and the
* residue run treset, tc2, tvres, trel, tstop, tread and tend.
VREF VREFS 0 {vref}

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
.csparam iph_a={iph}

.option reltol=1e-4 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(SHOUT) v(xch.PULSE) v(IN) v(VREF) i(VDDA) v(xch.NBIAS)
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

* IN against VREF just before and at the end of ten packets, in the dark walk-back (its
* pulses 6 to 15) and in the residue run (the ten before its last); IN settles about 15 ns
* after each switch edge
let in_gap = 0
let in_pulse = 0
let in_gap_dark = 0
let in_pulse_dark = 0
let last = 16 + floor(pulses_b + 0.5)
let k = 6
while k < last
  if (k < 16) | (k >= last - 10)
    meas tran trise when v(xch.PULSE)=$&half rise=$&k > /dev/null
    let tg0 = trise - 60n
    let tg1 = trise - 5n
    let tq0 = trise + 60n
    let tq1 = trise + 95n
    meas tran ig avg v(IN) from=$&tg0 to=$&tg1 > /dev/null
    meas tran iq avg v(IN) from=$&tq0 to=$&tq1 > /dev/null
    meas tran rg avg v(VREF) from=$&tg0 to=$&tq1 > /dev/null
    if k < 16
      let in_gap_dark = in_gap_dark + (ig - rg)/10
      let in_pulse_dark = in_pulse_dark + (iq - rg)/10
    else
      let in_gap = in_gap + (ig - rg)/10
      let in_pulse = in_pulse + (iq - rg)/10
    end
  end
  let k = k + 1
end
let in_gap_mv = in_gap*1e3
let in_pulse_mv = in_pulse*1e3
let in_gap_dark_mv = in_gap_dark*1e3
let in_pulse_dark_mv = in_pulse_dark*1e3
echo "in_gap_mv = $&in_gap_mv"
echo "in_pulse_mv = $&in_pulse_mv"
echo "in_gap_dark_mv = $&in_gap_dark_mv"
echo "in_pulse_dark_mv = $&in_pulse_dark_mv"

* IN against VREF at the two residue reads: NG times their difference is the output's lag
meas tran ir0 find v(IN) at=$&tvres
meas tran ir1 find v(IN) at=$&tread
meas tran rr0 find v(VREF) at=$&tvres
meas tran rr1 find v(VREF) at=$&tread
let in_reset_read_mv = (ir0 - rr0)*1e3
let in_read_mv = (ir1 - rr1)*1e3
echo "in_reset_read_mv = $&in_reset_read_mv"
echo "in_read_mv = $&in_read_mv"
.endc
