* Channel fixture for the benches
.include analog/obels_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.func bit(c, k) {floor(c/pwr(2, k)) - 2*floor(c/pwr(2, k+1))}

* supplies and reference
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
RREF VREFS VREF 100
IREF VDDA IREF 1u ; bench reference, fed from VDDA so it counts in the power

* detector: 1 pF || 1 GOhm, far end at VREF
CDET IN VDET 1p
RDET IN VDET 1G
VDET VDET VREF 0

* clock: rising edges at 50 ns + k x 100 ns, falling edges on multiples of 100 ns
* Two sources in series give each 1 ns edge a corner just past its 50% point. The logic's
* input bridge samples only at the simulator's time points, and a corner is always one, so
* every edge reaches the accumulator at the same instant of its clock period.
VCLKA CLKS CLKM PULSE(0 {0.5002*vddl} 50n 0.5n 0.5n 49.5n 100n)
VCLKB CLKM 0 PULSE(0 {0.4998*vddl} 50.5n 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 1k

* controls, through 1 kOhm
* The including bench drives VREFS, RSTS, RSTNS, SMPS, SMPBS and EN, adds the photocurrent
* from IN to VDET, and sets code, trim and trim_prev.
RRSTN RSTNS RST_N 1k
RRST RSTS RST 1k
RSMP SMPS SAMPLE 1k
RSMPB SMPBS SAMPLEB 1k

* pulse code, gated by EN
EC15 CS15 0 EN 0 {vddl*bit(code,15)}
EC14 CS14 0 EN 0 {vddl*bit(code,14)}
EC13 CS13 0 EN 0 {vddl*bit(code,13)}
EC12 CS12 0 EN 0 {vddl*bit(code,12)}
EC11 CS11 0 EN 0 {vddl*bit(code,11)}
EC10 CS10 0 EN 0 {vddl*bit(code,10)}
EC9 CS9 0 EN 0 {vddl*bit(code,9)}
EC8 CS8 0 EN 0 {vddl*bit(code,8)}
EC7 CS7 0 EN 0 {vddl*bit(code,7)}
EC6 CS6 0 EN 0 {vddl*bit(code,6)}
EC5 CS5 0 EN 0 {vddl*bit(code,5)}
EC4 CS4 0 EN 0 {vddl*bit(code,4)}
EC3 CS3 0 EN 0 {vddl*bit(code,3)}
EC2 CS2 0 EN 0 {vddl*bit(code,2)}
EC1 CS1 0 EN 0 {vddl*bit(code,1)}
EC0 CS0 0 EN 0 {vddl*bit(code,0)}
RC15 CS15 CODE15 1k
RC14 CS14 CODE14 1k
RC13 CS13 CODE13 1k
RC12 CS12 CODE12 1k
RC11 CS11 CODE11 1k
RC10 CS10 CODE10 1k
RC9 CS9 CODE9 1k
RC8 CS8 CODE8 1k
RC7 CS7 CODE7 1k
RC6 CS6 CODE6 1k
RC5 CS5 CODE5 1k
RC4 CS4 CODE4 1k
RC3 CS3 CODE3 1k
RC2 CS2 CODE2 1k
RC1 CS1 CODE1 1k
RC0 CS0 CODE0 1k

* trim pins: static at trim, or moving from trim_prev to trim at 200 ns
VT4 TS4 0 PWL(0 {vdd*bit(trim_prev,4)} 200n {vdd*bit(trim_prev,4)} 201n {vdd*bit(trim,4)})
VT3 TS3 0 PWL(0 {vdd*bit(trim_prev,3)} 200n {vdd*bit(trim_prev,3)} 201n {vdd*bit(trim,3)})
VT2 TS2 0 PWL(0 {vdd*bit(trim_prev,2)} 200n {vdd*bit(trim_prev,2)} 201n {vdd*bit(trim,2)})
VT1 TS1 0 PWL(0 {vdd*bit(trim_prev,1)} 200n {vdd*bit(trim_prev,1)} 201n {vdd*bit(trim,1)})
VT0 TS0 0 PWL(0 {vdd*bit(trim_prev,0)} 200n {vdd*bit(trim_prev,0)} 201n {vdd*bit(trim,0)})
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

* DAC's mirror node, a start for the operating point
* Without it some mismatch samples at -20 C fell back to a transient operating point.
.nodeset v(xch.VGS1)={vdd-1.9}

* channel, its output loaded by the column line
XCH VDDA VDDL 0 VREF IREF CLK RST_N
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST SAMPLE SAMPLEB IN VOUT SHOUT obels_channel
CCOL SHOUT 0 1p
