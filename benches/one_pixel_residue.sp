* OBELS column: a pixel's residue with its neighbours at the maximum rate
.include benches/one_pixel_fixture.sp
* Pixel 15 is whole and runs the residue run of the channel bench at 20 nA and code 12452,
* selected onto the read line throughout; pixels 0 to 14 run code 32768, 5 MHz, whenever the
* accumulators run. The codes and the row token go in first. The accumulators run only while
* RST_N is high: RST_N is pulled on the falling edge after the last counted pulse has ended,
* which stops the next one before it starts.
.param vref=1.0 iph=20n code=12452 ncode=32768 trim=16 codefirst={code} codeword={ncode} clk=100n
.param ta=3u ts0=3.5u ts1=11.5u tdark=11.6u tp0=12.5u trel_a=12.6u tstop_a=21.2u tp1=22.1u
.param treset=22.3u tvres=24.2u trel=24.5u tstop=64.6u tread=64.8u tend=65.2u
.param wsh=0.8u

* clear, then 16 shifts and a load on the rising edges from 0.55 us, and the token stepped to
* pixel 15 on the same edges
VCLRN CLRNS 0 PWL(0 0 0.3u 0 {0.3u+1n} {vddl})
VSHIFT SHIFTS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 2.1u {vddl} {2.1u+1n} 0)
VCODEA CODEAS 0 PWL(0 0 0.5u 0 {0.5u+1n} 1 0.6u 1 {0.6u+1n} 0)
VCODEB CODEBS 0 PWL(0 0 0.6u 0 {0.6u+1n} 1 2.1u 1 {2.1u+1n} 0)
VLOAD LOADS 0 PWL(0 0 2.1u 0 {2.1u+1n} {vddl} 2.2u {vddl} {2.2u+1n} 0)
VROWSTEP ROWSTEPS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 2.1u {vddl} {2.1u+1n} 0)
VROWIN ROWINS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl} 0.6u {vddl} {0.6u+1n} 0)
VREF VREFS 0 {vref}

* photocurrent
IPH IN15 VDET PWL(0 {iph} {tdark} {iph} {tdark+5n} 0 {treset} 0 {treset+5n} {iph})

* controls on falling clock edges, with 1 ns edges
VRSTN RSTNS 0 PWL(0 0 {trel_a} 0 {trel_a+1n} {vddl} {tstop_a} {vddl} {tstop_a+1n} 0 {trel} 0 {trel+1n} {vddl}
+ {tstop} {vddl} {tstop+1n} 0)
VRST RSTS 0 PWL(0 {vdd} {ta} {vdd} {ta+1n} 0 {treset} 0 {treset+1n} {vdd} {trel} {vdd} {trel+1n} 0)
VSMP SMPS 0 PWL(0 {vdd} 100n {vdd} 101n 0 {tp0-wsh} 0 {tp0-wsh+1n} {vdd} {tp0} {vdd} {tp0+1n} 0
+ {tp1-wsh} 0 {tp1-wsh+1n} {vdd} {tp1} {vdd} {tp1+1n} 0
+ {tvres-wsh} 0 {tvres-wsh+1n} {vdd} {tvres} {vdd} {tvres+1n} 0
+ {tread-wsh} 0 {tread-wsh+1n} {vdd} {tread} {vdd} {tread+1n} 0)
ESMPB SMPBS 0 VOL='{vdd} - v(SMPS)'

.csparam ts0={ts0} ts1={ts1} tp0={tp0} tp1={tp1} tvres={tvres} tread={tread}
.csparam trel_a={trel_a} trel={trel} tstop={tstop} tend={tend} vdd_v={vdd} vddl_v={vddl}

.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(VOUT15) v(READ) v(xcol.PULSE_15) v(xcol.VSS_15) v(xcol.PULSE_0) v(xcol.VSS_0) v(xcol.NBIAS)
tran 2n $&tend 0 5n

* PULSE against its own pixel's ground, whose rail drop would count as pulse
let pulse15 = v(xcol.PULSE_15) - v(xcol.VSS_15)
let pulse0 = v(xcol.PULSE_0) - v(xcol.VSS_0)

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xcol.NBIAS) at=1u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "one_pixel_residue: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* read VOUT and the read line, each in a quiet gap
meas tran va0 find v(VOUT15) at=$&ts0
meas tran va1 find v(VOUT15) at=$&ts1
meas tran vb0 find v(VOUT15) at=$&tp0
meas tran vb1 find v(VOUT15) at=$&tp1
meas tran vres0 find v(VOUT15) at=$&tvres
meas tran vres1 find v(VOUT15) at=$&tread
let tsb0 = tp0 + 0.5u
let tsb1 = tp1 + 0.5u
let tsres0 = tvres + 0.5u
let tsres1 = tread + 0.2u
meas tran sb0 find v(READ) at=$&tsb0
meas tran sb1 find v(READ) at=$&tsb1
meas tran sres0 find v(READ) at=$&tsres0
meas tran sres1 find v(READ) at=$&tsres1

* count pulses as PULSE integrated over each window, in full clocks at VDDL; the neighbours'
* count over the residue run shows their rate
meas tran qa integ pulse15 from=$&trel_a to=$&tp1
meas tran qb integ pulse15 from=$&trel to=$&tread
meas tran qn integ pulse0 from=$&trel to=$&tread
let half = vddl_v/2
meas tran tlast when pulse15=$&half fall=last
let pulses_a = qa/(vddl_v*100n)
let pulses_b = qb/(vddl_v*100n)
let neighbour_pulses = qn/(vddl_v*100n)
let t_slope0 = ts0
let t_slope1 = ts1
let t_release = trel
let t_read = tread
let gap_ns = (t_read - tlast)*1e9
print va0 va1 vb0 vb1 vres0 vres1 sb0 sb1 sres0 sres1 pulses_a pulses_b t_slope0 t_slope1 t_release t_read > channel_reads.txt
echo "gap_to_read_ns = $&gap_ns"
echo "neighbour_pulses = $&neighbour_pulses"

.endc
.end
