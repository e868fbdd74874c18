* Column drive for the benches
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.func bit(c, k) {floor(c/pwr(2, k)) - 2*floor(c/pwr(2, k+1))}

* supplies and reference, VDDM star-connected at the bench
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vddl}
RREF VREFS VREF 100

* clock: rising edges at 50 ns + k x 100 ns, falling edges on multiples of 100 ns
VCLKA CLKS CLKM PULSE(0 {0.5002*vddl} 50n 0.5n 0.5n 49.5n 100n)
VCLKB CLKM 0 PULSE(0 {0.4998*vddl} 50.5n 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 1k

* controls, through 1 kOhm
* The including bench drives VREFS, RSTS, SMPS, SMPBS, RSTNS, CLRNS, SHIFTS, LOADS, CODEAS,
* CODEBS, ROWSTEPS and ROWINS, sets trim, codefirst and codeword, and adds the detectors'
* photocurrents.
RRST RSTS RST 1k
RSMP SMPS SAMPLE 1k
RSMPB SMPBS SAMPLEB 1k
RRSTN RSTNS RST_N 1k
RCLRN CLRNS CLR_N 1k
RSHIFT SHIFTS SHIFT 1k
RLOAD LOADS LOAD 1k
RROWSTEP ROWSTEPS ROW_STEP 1k
RROWIN ROWINS ROW_IN 1k

* code words into the chain, one pair of sources a bit
* CODEAS gates codefirst, the first word shifted in (it ends in pixel 15), and CODEBS gates
* codeword, the other fifteen; each gate is 0 or 1.
ECA15 CS15 CM15 CODEAS 0 {vddl*bit(codefirst,15)}
ECB15 CM15 0 CODEBS 0 {vddl*bit(codeword,15)}
RC15 CS15 CODE15 1k
ECA14 CS14 CM14 CODEAS 0 {vddl*bit(codefirst,14)}
ECB14 CM14 0 CODEBS 0 {vddl*bit(codeword,14)}
RC14 CS14 CODE14 1k
ECA13 CS13 CM13 CODEAS 0 {vddl*bit(codefirst,13)}
ECB13 CM13 0 CODEBS 0 {vddl*bit(codeword,13)}
RC13 CS13 CODE13 1k
ECA12 CS12 CM12 CODEAS 0 {vddl*bit(codefirst,12)}
ECB12 CM12 0 CODEBS 0 {vddl*bit(codeword,12)}
RC12 CS12 CODE12 1k
ECA11 CS11 CM11 CODEAS 0 {vddl*bit(codefirst,11)}
ECB11 CM11 0 CODEBS 0 {vddl*bit(codeword,11)}
RC11 CS11 CODE11 1k
ECA10 CS10 CM10 CODEAS 0 {vddl*bit(codefirst,10)}
ECB10 CM10 0 CODEBS 0 {vddl*bit(codeword,10)}
RC10 CS10 CODE10 1k
ECA9 CS9 CM9 CODEAS 0 {vddl*bit(codefirst,9)}
ECB9 CM9 0 CODEBS 0 {vddl*bit(codeword,9)}
RC9 CS9 CODE9 1k
ECA8 CS8 CM8 CODEAS 0 {vddl*bit(codefirst,8)}
ECB8 CM8 0 CODEBS 0 {vddl*bit(codeword,8)}
RC8 CS8 CODE8 1k
ECA7 CS7 CM7 CODEAS 0 {vddl*bit(codefirst,7)}
ECB7 CM7 0 CODEBS 0 {vddl*bit(codeword,7)}
RC7 CS7 CODE7 1k
ECA6 CS6 CM6 CODEAS 0 {vddl*bit(codefirst,6)}
ECB6 CM6 0 CODEBS 0 {vddl*bit(codeword,6)}
RC6 CS6 CODE6 1k
ECA5 CS5 CM5 CODEAS 0 {vddl*bit(codefirst,5)}
ECB5 CM5 0 CODEBS 0 {vddl*bit(codeword,5)}
RC5 CS5 CODE5 1k
ECA4 CS4 CM4 CODEAS 0 {vddl*bit(codefirst,4)}
ECB4 CM4 0 CODEBS 0 {vddl*bit(codeword,4)}
RC4 CS4 CODE4 1k
ECA3 CS3 CM3 CODEAS 0 {vddl*bit(codefirst,3)}
ECB3 CM3 0 CODEBS 0 {vddl*bit(codeword,3)}
RC3 CS3 CODE3 1k
ECA2 CS2 CM2 CODEAS 0 {vddl*bit(codefirst,2)}
ECB2 CM2 0 CODEBS 0 {vddl*bit(codeword,2)}
RC2 CS2 CODE2 1k
ECA1 CS1 CM1 CODEAS 0 {vddl*bit(codefirst,1)}
ECB1 CM1 0 CODEBS 0 {vddl*bit(codeword,1)}
RC1 CS1 CODE1 1k
ECA0 CS0 CM0 CODEAS 0 {vddl*bit(codefirst,0)}
ECB0 CM0 0 CODEBS 0 {vddl*bit(codeword,0)}
RC0 CS0 CODE0 1k

* trim pins, static
VT4 TS4 0 {vdd*bit(trim,4)}
VT3 TS3 0 {vdd*bit(trim,3)}
VT2 TS2 0 {vdd*bit(trim,2)}
VT1 TS1 0 {vdd*bit(trim,1)}
VT0 TS0 0 {vdd*bit(trim,0)}
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

* detector far ends at VREF
VDET VDET VREF 0
