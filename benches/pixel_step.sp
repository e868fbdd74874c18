* OBELS pixel tile dark packet step
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The drawn tile with the periphery's cells on their schematics: the CTIA's bias, the DAC at
* IREF = 6 uA and code 16, M1's 60:1 reference and the read line's sink. The row is selected
* and the S/H tracks, so the read line follows VOUT. PULSE comes through the column's kit
* buffer on VDDL, one clock wide, as the channel's accumulator fires it at code 6554 (1 MHz):
* one pulse before the first group and one between groups with RST closed, four in each group.
* Each group: RST opens at a+2 clocks, the first read at a+10, pulses at a+20, 30, 40 and 50,
* the second read at a+59, RST closes at a+60.
.param clk=100n s0=16 glen=70
.param a0={s0*clk} a1={(s0+glen)*clk} a2={(s0+2*glen)*clk} a3={(s0+3*glen)*clk}
.param tend={(s0+3*glen+66)*clk}

* supplies, reference, bias current
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vddl}
VREFS VREFS 0 1.0
RREF VREFS VREF 100
IREF VDDA IREF 6u

* periphery
XBIAS VDDA 0 NBIAS NCAS PCAS PBIAS ctia_bias
XDAC VDDA 0 IREF T4 T3 T2 T1 T0 VGS1 trim_dac
XREF VDDM VGS1 source_reference
XSINK VDDA 0 PBIAS READ read_sink
CREAD READ 0 1p

* trim code 16
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0

* detector: 1 pF || 1 GOhm to VREF, dark
CDET IN VREF 1p
RDET IN VREF 1G

* pulses, one clock wide
VPQ PQ 0 PWL(0 0
+ {15*clk} 0 {15*clk+1n} {vddl} {16*clk} {vddl} {16*clk+1n} 0
+ {a0+20*clk} 0 {a0+20*clk+1n} {vddl} {a0+21*clk} {vddl} {a0+21*clk+1n} 0
+ {a0+30*clk} 0 {a0+30*clk+1n} {vddl} {a0+31*clk} {vddl} {a0+31*clk+1n} 0
+ {a0+40*clk} 0 {a0+40*clk+1n} {vddl} {a0+41*clk} {vddl} {a0+41*clk+1n} 0
+ {a0+50*clk} 0 {a0+50*clk+1n} {vddl} {a0+51*clk} {vddl} {a0+51*clk+1n} 0
+ {a1-clk} 0 {a1-clk+1n} {vddl} {a1} {vddl} {a1+1n} 0
+ {a1+20*clk} 0 {a1+20*clk+1n} {vddl} {a1+21*clk} {vddl} {a1+21*clk+1n} 0
+ {a1+30*clk} 0 {a1+30*clk+1n} {vddl} {a1+31*clk} {vddl} {a1+31*clk+1n} 0
+ {a1+40*clk} 0 {a1+40*clk+1n} {vddl} {a1+41*clk} {vddl} {a1+41*clk+1n} 0
+ {a1+50*clk} 0 {a1+50*clk+1n} {vddl} {a1+51*clk} {vddl} {a1+51*clk+1n} 0
+ {a2-clk} 0 {a2-clk+1n} {vddl} {a2} {vddl} {a2+1n} 0
+ {a2+20*clk} 0 {a2+20*clk+1n} {vddl} {a2+21*clk} {vddl} {a2+21*clk+1n} 0
+ {a2+30*clk} 0 {a2+30*clk+1n} {vddl} {a2+31*clk} {vddl} {a2+31*clk+1n} 0
+ {a2+40*clk} 0 {a2+40*clk+1n} {vddl} {a2+41*clk} {vddl} {a2+41*clk+1n} 0
+ {a2+50*clk} 0 {a2+50*clk+1n} {vddl} {a2+51*clk} {vddl} {a2+51*clk+1n} 0
+ {a3-clk} 0 {a3-clk+1n} {vddl} {a3} {vddl} {a3+1n} 0
+ {a3+20*clk} 0 {a3+20*clk+1n} {vddl} {a3+21*clk} {vddl} {a3+21*clk+1n} 0
+ {a3+30*clk} 0 {a3+30*clk+1n} {vddl} {a3+31*clk} {vddl} {a3+31*clk+1n} 0
+ {a3+40*clk} 0 {a3+40*clk+1n} {vddl} {a3+41*clk} {vddl} {a3+41*clk+1n} 0
+ {a3+50*clk} 0 {a3+50*clk+1n} {vddl} {a3+51*clk} {vddl} {a3+51*clk+1n} 0)
XDP PULSE PQ VDDL 0 sg13g2_buf_2
XDR ROW RQ VDDL 0 sg13g2_buf_2
VRQ RQ 0 {vddl}

* RST through 1 kOhm, open from a+2 to a+60 clocks; the S/H tracks
VRSTS RSTS 0 PWL(0 {vdd}
+ {a0+2*clk} {vdd} {a0+2*clk+1n} 0 {a0+60*clk} 0 {a0+60*clk+1n} {vdd}
+ {a1+2*clk} {vdd} {a1+2*clk+1n} 0 {a1+60*clk} 0 {a1+60*clk+1n} {vdd}
+ {a2+2*clk} {vdd} {a2+2*clk+1n} 0 {a2+60*clk} 0 {a2+60*clk+1n} {vdd}
+ {a3+2*clk} {vdd} {a3+2*clk+1n} 0 {a3+60*clk} 0 {a3+60*clk+1n} {vdd})
RRST RSTS RST 1k
VSMP SAMPLE 0 {vdd}
VSMPB SAMPLEB 0 0

* the tile
XPIX VDDA VDDM VDDL 0 VREF VGS1 NBIAS NCAS PCAS RST SAMPLE SAMPLEB PULSE ROW IN VOUT READ pixel

.nodeset v(VGS1)={vdd-1.9}
.csparam a0={a0} a1={a1} a2={a2} a3={a3} clk={clk} tend={tend} vddl_v={vddl}
.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(READ) v(PULSE) v(NBIAS)
tran 2n $&tend 0 20n

* check the bias first: the NMOS sink reference must sit in its running range
meas tran vnbias find v(NBIAS) at=0.4u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "pixel_step: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* each group's reads before its first and after its fourth packet, on VOUT and READ
let total = 0
let total_read = 0
let worst_count = 4
foreach g 0 1 2 3
  let tg = a$g
  let t0 = tg + 10*clk
  let t1 = tg + 59*clk
  let w0 = tg + 11*clk
  let w1 = tg + 58*clk
  meas tran v0_$g find v(VOUT) at=$&t0
  meas tran v1_$g find v(VOUT) at=$&t1
  meas tran r0_$g find v(READ) at=$&t0
  meas tran r1_$g find v(READ) at=$&t1
  meas tran pc_$g integ v(PULSE) from=$&w0 to=$&w1
  let count = pc_$g/(vddl_v*clk)
  if abs(count - 4) > abs(worst_count - 4)
    let worst_count = count
  end
  let total = total + v0_$g - v1_$g
  let total_read = total_read + r0_$g - r1_$g
end
if abs(worst_count - 4) > 0.05
  echo "pixel_step: a group held $&worst_count pulse-clocks, not 4 packets"
  quit 1
end

let step_mv = total/16*1e3
let read_step_mv = total_read/16*1e3
echo "step_mv = $&step_mv"
echo "read_step_mv = $&read_step_mv"
.endc
.end
