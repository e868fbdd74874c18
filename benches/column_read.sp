* OBELS column read through the row selects
.include benches/column_fixture.sp
* Two samples of every pixel, 10 us apart while RST stays open and pixel k integrates a
* photocurrent of (4 + 0.04 k) nA, each read out row by row onto the read line: VOUT moves by
* (200 + 2 k) mV between the samples, so a read of the wrong row shows. Rows step every nrow
* clocks; each is read 10 ns before the next step. RST stays open through both readouts,
* since sixteen outputs slewing back to VREF at once would move the bias lines during the
* reads. The single channel's S/H samples pixel 0's VOUT beside them, as the reference of the
* read gain.
.param trim=16 codefirst=0 codeword=0 nrow=5 clk=100n
.param tr1=1.0u ts1=2u ts2=12u
.param trow={nrow*clk} tb1={ts1 + 2*clk} tb2={ts2 + 2*clk}
.param tend={tb2 + 17*trow}

* controls: clear at 0.5 us; accumulators held in reset, codes 0
VCLRN CLRNS 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddl})
VRSTN RSTNS 0 0
VSHIFT SHIFTS 0 0
VLOAD LOADS 0 0
VCODEA CODEAS 0 0
VCODEB CODEBS 0 0
VREF VREFS 0 1.0

* RST opens at tr1 for good
VRST RSTS 0 PWL(0 {vdd} {tr1} {vdd} {tr1+1n} 0)

* SAMPLE windows of 1 us ending at ts1 and ts2; high at t = 0 for the hold node's DC path
VSMP SMPS 0 PWL(0 {vdd} 0.5u {vdd} {0.5u+1n} 0 {ts1-1u} 0 {ts1-1u+1n} {vdd} {ts1} {vdd} {ts1+1n} 0
+ {ts2-1u} 0 {ts2-1u+1n} {vdd} {ts2} {vdd} {ts2+1n} 0)
ESMPB SMPBS 0 VOL='{vdd} - v(SMPS)'

* row token: in at the first step of each readout, then stepped 16 times, one clock each
VROWIN ROWINS 0 PWL(0 0 {tb1} 0 {tb1+1n} {vddl} {tb1+clk} {vddl} {tb1+clk+1n} 0
+ {tb2} 0 {tb2+1n} {vddl} {tb2+clk} {vddl} {tb2+clk+1n} 0)
VSTEP1 ROWSTEPS STEP2 PULSE(0 {vddl} {tb1} 1n 1n {clk-1n} {trow} 17)
VSTEP2 STEP2 0 PULSE(0 {vddl} {tb2} 1n 1n {clk-1n} {trow} 17)

* reference: the single channel's S/H on pixel 0's VOUT, with its own column line
XREFSH VDDA 0 VOUT0 SAMPLE SAMPLEB xcol.NBIAS SHREF sample_hold
CREF SHREF 0 1p

* photocurrent from RST's opening, (4 + 0.04 k) nA
IPH0 IN0 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.00n)
IPH1 IN1 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.04n)
IPH2 IN2 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.08n)
IPH3 IN3 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.12n)
IPH4 IN4 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.16n)
IPH5 IN5 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.20n)
IPH6 IN6 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.24n)
IPH7 IN7 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.28n)
IPH8 IN8 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.32n)
IPH9 IN9 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.36n)
IPH10 IN10 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.40n)
IPH11 IN11 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.44n)
IPH12 IN12 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.48n)
IPH13 IN13 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.52n)
IPH14 IN14 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.56n)
IPH15 IN15 VDET PWL(0 0 {tr1-clk} 0 {tr1-clk+5n} 4.60n)

.csparam ts1={ts1} ts2={ts2} tb1={tb1} tb2={tb2} trow={trow} tend={tend}

.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(READ) v(VOUT0) v(VOUT1) v(VOUT2) v(VOUT3) v(VOUT4) v(VOUT5) v(VOUT6) v(VOUT7) v(VOUT8)
+ v(VOUT9) v(VOUT10) v(VOUT11) v(VOUT12) v(VOUT13) v(VOUT14) v(VOUT15) v(xcol.NBIAS) v(SHREF)
tran 2n $&tend 0 20n

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(xcol.NBIAS) at=1u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "column_read: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* each pixel's VOUT at the two samples, its two reads and its read gain against the reference's
meas tran vr1 find v(VOUT0) at=$&ts1
meas tran vr2 find v(VOUT0) at=$&ts2
let tr1 = tb1 + trow
let tr2 = tb2 + trow
meas tran sr1 find v(SHREF) at=$&tr1
meas tran sr2 find v(SHREF) at=$&tr2
let gain_channel = (sr1 - sr2)/(vr1 - vr2)
let gain = vector(16)
let settle = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vo1 find v(VOUT$k) at=$&ts1 > /dev/null
  meas tran vo2 find v(VOUT$k) at=$&ts2 > /dev/null
  let tk1 = tb1 + ($k + 1)*trow - 10n
  let tk2 = tb2 + ($k + 1)*trow - 10n
  let tk1e = tk1 - 100n
  let tk2e = tk2 - 100n
  meas tran rd1 find v(READ) at=$&tk1 > /dev/null
  meas tran rd2 find v(READ) at=$&tk2 > /dev/null
  meas tran rd1e find v(READ) at=$&tk1e > /dev/null
  meas tran rd2e find v(READ) at=$&tk2e > /dev/null
  let gain[$k] = (rd1 - rd2)/(vo1 - vo2)
  let settle[$k] = max(abs(rd1 - rd1e), abs(rd2 - rd2e))*1e3
  echo "pixel $k: vout $&vo1 $&vo2 read $&rd1 $&rd2"
end
let match = abs(gain/gain_channel - 1)*100
print gain match > column_read_gains.txt
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
let read_gain_match_pct = vecmax(match)
let settle_mv = vecmax(settle)
let row_time_us = trow*1e6
echo "gain_channel = $&gain_channel"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "read_gain_match_pct = $&read_gain_match_pct"
echo "settle_mv = $&settle_mv"
echo "row_time_us = $&row_time_us"
.endc
.end
