* OBELS column: a pixel's packets after power-up
.include benches/lone_pixel_fixture.sp
* Every supply, reference and 3.3 V control ramps from 0 V over tramp, with no initial
* condition. The code goes to pixel 15 after the ramp, RST_N opens at trn and the pixel fires
* one pulse every 20 clocks (code 3277), the first 1.95 us after trn. Each pulse k has a window
* of its own in the dark: RST opens 0.45 us before it, VOUT15 is read 0.15 us before and 0.35 us
* after its rising edge, and RST closes 0.1 us later. The last five packets give the settled
* step, and the tolerance is the trim's settle limit, a tenth of an LSB (0.65 mV of 50 mV).
.param trim=16 code=3277 codefirst={code} codeword={code}
.param tramp=1u trn=3.4u nwin=30 tol_pct=0.13
.param t1st={trn + 1.95u} tend={t1st + nwin*2u}

* supplies and reference ramp: the fixture's sources are made ramps before the run
VREF VREFS 0 PWL(0 0 {tramp} 1.0)

* clear, then 16 shifts and a load on the rising edges from 1.55 us; no row is selected
VCLRN CLRNS 0 PWL(0 0 1.3u 0 {1.3u+1n} {vddl})
VSHIFT SHIFTS 0 PWL(0 0 1.5u 0 {1.5u+1n} {vddl} 3.1u {vddl} {3.1u+1n} 0)
VCODEA CODEAS 0 PWL(0 0 1.5u 0 {1.5u+1n} 1 1.6u 1 {1.6u+1n} 0)
VCODEB CODEBS 0 PWL(0 0 1.6u 0 {1.6u+1n} 1 3.1u 1 {3.1u+1n} 0)
VLOAD LOADS 0 PWL(0 0 3.1u 0 {3.1u+1n} {vddl} 3.2u {vddl} {3.2u+1n} 0)
VROWSTEP ROWSTEPS 0 0
VROWIN ROWINS 0 0
VRSTN RSTNS 0 PWL(0 0 {trn} 0 {trn+1n} {vddl})

* 3.3 V controls at VDDA: RST high but in each window, SAMPLE low (the S/Hs hold); the clock
* runs from t = 0 into the logic's input bridge
VRSTW RSTW 0 PULSE(1 0 {t1st - 0.45u} 1n 1n {0.9u - 1n} 2u)
BRST RSTS 0 V = v(VDDA)*v(RSTW)
VSMP SMPS 0 0
BSMPB SMPBS 0 V = v(VDDA)

* dark: no photocurrent, detector shunt at zero bias
IPH IN15 VDET 0

.csparam tramp={tramp} t1st={t1st} tend={tend} nwin={nwin} tol_pct={tol_pct} vdd_v={vdd} vddl_v={vddl}
.csparam tb4={vdd*bit(trim,4)} tb3={vdd*bit(trim,3)} tb2={vdd*bit(trim,2)}
.csparam tb1={vdd*bit(trim,1)} tb0={vdd*bit(trim,0)}

* Sparse, as the other lone-pixel decks
.option reltol=1e-4 method=gear gmin=1e-15 sparse
.control
set num_threads=1
set numdgt=10
alter @vdda[pwl] = [ 0 0 $&tramp $&vdd_v ]
alter @vddm[pwl] = [ 0 0 $&tramp $&vdd_v ]
alter @vddl[pwl] = [ 0 0 $&tramp $&vddl_v ]
alter @iref[pwl] = [ 0 0 $&tramp 6e-6 ]
alter @vt4[pwl] = [ 0 0 $&tramp $&tb4 ]
alter @vt3[pwl] = [ 0 0 $&tramp $&tb3 ]
alter @vt2[pwl] = [ 0 0 $&tramp $&tb2 ]
alter @vt1[pwl] = [ 0 0 $&tramp $&tb1 ]
alter @vt0[pwl] = [ 0 0 $&tramp $&tb0 ]
save v(VOUT15) v(xcol.PULSE_15) v(xcol.VSS_15) v(VDDA)
tran 2n $&tend 0 20n

* the supply was 0 V at the start
meas tran vdda0 find v(VDDA) at=0
if vdda0 > 0.01
  echo "lone_pixel_power_up: VDDA starts at $&vdda0 V, not from 0 V"
  quit 1
end

* PULSE against its own pixel's ground, whose rail drop would count as pulse
let pulse15 = v(xcol.PULSE_15) - v(xcol.VSS_15)

* each window's step, its packet counted as PULSE integrated over the window
let step = vector(nwin)
let k = 0
while k < nwin
  let tp = t1st + k*2u
  let tr0 = tp - 0.15u
  let tr1 = tp + 0.35u
  let tw0 = tp - 0.45u
  meas tran v0 find v(VOUT15) at=$&tr0 > /dev/null
  meas tran v1 find v(VOUT15) at=$&tr1 > /dev/null
  meas tran pc integ pulse15 from=$&tw0 to=$&tr1 > /dev/null
  let count = pc/(vddl_v*100n)
  if abs(count - 1) > 0.05
    echo "lone_pixel_power_up: window $&k held $&count pulse-clocks, not one packet"
    quit 1
  end
  let step[k] = (v0 - v1)*1e3
  let k = k + 1
end

* against the mean of the last five; the wait ends at the window after the last one outside
* the tolerance, counted from the end of the ramp
let settled = mean(step[nwin-5,nwin-1])
let last_out = -1
echo "window time_us error_pct" > power_up_errors.txt
let k = 0
while k < nwin
  let err = (step[k]/settled - 1)*100
  let tw = (t1st + k*2u - 0.45u)*1e6
  echo "$&k $&tw $&err" >> power_up_errors.txt
  if abs(err) > tol_pct
    let last_out = k
  end
  let k = k + 1
end
if last_out > nwin - 7
  echo "lone_pixel_power_up: the packets are not within $&tol_pct% of the settled step by the run's end"
  quit 1
end
let wait_us = (t1st + (last_out + 1)*2u - 0.45u - tramp)*1e6
let first_error_pct = (step[0]/settled - 1)*100
echo "settled_step_mv = $&settled"
echo "first_packet_error_pct = $&first_error_pct"
echo "power_up_wait_us = $&wait_us"
.endc
.end
