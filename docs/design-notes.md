# Design notes

Each design failure met while building the channel, with its cause and fix.

## CTIA and bias

- **Loop too slow on the budgeted current.** With six NBIAS units (6 uA at tt) the loop crossed unity at 3.5 MHz at ss, -20 C and 3.7 MHz at tt. The output sees the 0.3 pF load plus Cf in series with the detector and the input (about 0.17 pF), and beta is 0.157, so about 80 uS of input gm is needed for 4 MHz. Wider input devices gained little because the pair is already near 25/V. The tail now has eight units (7.8 uA at tt), which gives 4.26 MHz at ss and 4.72 MHz at ff.
- **Little room below VREF at ff, 85 C.** With L = 1 um cascodes and an NCAS stack of 0.5/10 um devices, the slope fell by 1% at 0.27 V below VREF at ff, 85 C, because the cascodes needed about 0.13 V there. The cascodes are now 40/2 um, which adds about 6 dB of gain, and the stack uses 8 um devices. Lowering NCAS further buys room but costs gain, since the input pair's drains fall with it (62 dB at ff, -20 C with 7 um devices). The room is then 0.31 V at ff, 85 C, and the gain is at least 71 dB at all five corner and temperature points run.
- **Reset pedestal.** With a 0.6 um PMOS in the reset switch, VOUT jumped by +1.8 mV at tt when RST opened, since the NMOS charge into IN was not cancelled. A 1.25 um PMOS gives +0.03 mV at tt, -0.27 mV at ss and +0.41 mV at ff.
- **Core started without its start-up.** With the start-up devices removed, the 1 us supply ramp coupled 8% of VDDA into the core's NMOS gate line through the Cgd of the K devices, and the core ran within 2 us. The zero state could not be reached, so a bench could not have seen a missing start-up. About 0.6 pF of PMOS accumulation capacitance now decouples that line. Without the start-up the core then stays dead after both ramps at tt and ss. At ff, 85 C, leakage still starts it within 1 ms.
- **Start-up that read a dead core as running.** The first detector compared a small PMOS mirror with the leakage of an off NMOS. A dead core still carries a creeping current that the PMOS mirror passes, so the detector read high and disabled the injector. The detector now compares 0.015 of the PMOS current with 0.04 of the NMOS diode current. At low current the K devices draw eight times the diode current, so the pull-up wins only while the core is off. About 5 nA stays in the pull-up once running.
- **Start-up stalled at ss, -20 C, 3.6 V.** The detector's node rose only with the creeping current, so the injector fired 17 us after the 1 us ramp, and the regenerative turn-on then stopped with 'timestep too small'. A 1/2 um PMOS from VDDA to that node now lifts it during the ramp. The core reaches 90% of its current within 0.9 us at every corner run, and the transient completes.
- **Swing window too short.** The upward ramp ran for 25 us and ended at 3.5 V, below the bend at ss with VDDA at 3.6 V, so the bench stopped with an error. It now runs for 33 us.

## Level shifter

- **Rail check that read nothing.** The first bench took the supply level from a vector it had not saved. An `if` on a missing vector is false, so the check that the outputs reach the rails could never fail. The bench now saves the supply nodes and reads them. A run with VDDL at 0.7 V, where the shifter stops at sf, -20 C, now ends with exit code 1.
- **Widths read to six digits.** A `meas` result keeps six significant digits, 1 ps at 2.5 us, and `.option measdgt` changed nothing in ngspice 45. Each output edge is now timed from its own source edge (a delay of about 1 ns), and the source edges are exactly 100 ns apart at 50%.
- **Rate change mixed with mismatch.** The first bench read 1 MHz and 5 MHz on two instances, so a mismatch run would have counted their difference as a rate effect. One instance now sees three pulses at 1 MHz and then three at 5 MHz.
- **Numerical width error.** With reltol 1e-4 the width at ss, -20 C moved by 10 ps and the rate change by 8 ps against a run at reltol 1e-5. The bench uses reltol 1e-5, which agrees with reltol 1e-6 and a 0.1 ns step to 0.02 ps.
- **Switch threshold.** A subtractor switch (w = 1 um, l = 0.5 um, well and source at 1.0 V, 0.1 V across) still passes 0.06 to 1.2 uA over the corners with its gate at 0.3 V (the most at ff, 85 C), and there needs about 0.6 V to fall below 100 nA. Break-before-make is therefore judged at 1.0 V, where the gate reaches the switch's source. The width is read at 0.3 V, and reads the same within 0.1 ps at 0.6 V because both edges rise with the same slope.

The first-cut circuit met its figures at every corner and at both crossings, sf at -20 C with VDDL 1.08 V and VDDA 3.6 V and fs at 85 C with 1.32 V and 3.0 V, run in plain ngspice outside CI. At sf, -20 C, 3.6 V it still switches with VDDL at 0.8 V.

## Sample-and-hold

- **Column line not settled at the opening.** With one NBIAS unit (1 uA) the NMOS follower slewed the 1 pF column line at 1 V/us, so after a 1.25 V step down it was still slewing when the pass gate opened. SHOUT kept falling with the follower cut off and pulled the hold node down by about 10 mV through the follower's gate-to-body capacitance, and the two gains of the trim read differed by 0.27% at tt. The follower now sinks two NBIAS units (2 uA, 2 V/us) and settles inside the 1 us window.
- **Hold droop from gmin.** The hold node fell by 25 to 39 uV/us at tt, in proportion to its level. A DC check of the hold node's devices gave under 1 fA at tt and 0.14 pA at ff, 85 C, so the droop came from ngspice's default gmin of 1 pS across each junction. The bench sets gmin to 1e-15.
- **Floating hold node at the operating point.** With SAMPLE low at t = 0 the operating point failed (gmin and source stepping) and ngspice fell back to a transient start with the hold node near 0 V. The bench now starts inside a sample window.
- **Read check that read nothing.** A check loop named its vectors as `sh_{$&k}`, which `if` does not expand, so it compared nothing and would have passed a failed read. The reads are now stored in one vector and checked with `vecmin`.
- **NBIAS kicked at the opening.** The release delay first discharged its node through a full NBIAS unit, whose drain swung 3 V just as the gate opened, and the follower bias used a full unit too. NBIAS (the bench stand-in, undecoupled) moved 13 mV at the opening and 22 mV at the start of a window. The delay now uses a 0.3 um tail (0.15 uA) into 6 fF, and the follower bias a half unit into a 1:2 mirror. The kick at the opening is now 2.6 mV, and the largest, at the start of a window, 12.7 mV at tt.
- **Little room at the top of the range.** At ss, 3.0 V, -20 C the static gain of the first cut (a 10 um PMOS follower) fell by 1% at VIN = 2.07 V, 70 mV above the range. A 20 um follower lowers Vsg by about 45 mV and moves that point to 2.12 V.

## Subtractor and trim DAC

- **PMOS switches that never turned on.** With their n-well at VDDA, the hv PMOS switches at D (1.0 V) see 2 V of source-to-body bias, and their threshold rose to 1.41 V at ss, -20 C, so a gate at 0 V passed 0.08 pA. The subtractor has no VSS port, so NMOS switches were not an option. M2 and M3 now sit in an n-well tied to D; then they pass 2.5 uA at 50 mV (20 kOhm) at ss, -20 C.
- **DAC with no reference current.** The first netlist named the NMOS diode's gate NG, a node not tied to the IREF port, so every mirror was off and VGS1 sat at 3.1 V. The diode now hangs on IREF itself. A DC sweep in plain ngspice at tt then gave 80.2, 100.4 and 117.9 nA at codes 0, 16 and 31.
- **A double step at the DAC's mid-scale.** The first bits were single devices of w = 0.5, 1, 2, 4 and 8 um. `make trim CORNER=tt` read 48.77 mV at code 15 and 50.08 mV at 16, a step of 2.6% where one LSB is 1.3%: the narrow devices carry less current per um, so the lower bits fell short of the MSB by a whole LSB, and near mid-scale the search could only land within 1.3% of 50 mV. A DC sweep in plain ngspice at tt gave 97.7 and 100.4 nA at codes 15 and 16. Every DAC device is now built of 0.5 um fingers (ng = 2^k for bit k, 62 for the fixed part, 77 for the diode); the same sweep gives an even 1.30 nA a code, 81.0 nA at code 0 and 121.4 nA at code 31.
- **Unit current too small for strong inversion.** A 13 nA unit at Vov 0.5 V needs an L of several hundred um. The mirrors run near Vov 0.15 V with five L = 10 um devices in series (L = 50 um) and scale W per bit. By estimate (the kit's 7 mV um for hv NMOS and gm/I near 9/V) that leaves the DAC a share near 0.2%. The 30-sample run at tt gives 0.58 to 0.59% in all (0.54 to 0.56% before the DAC was built of fingers), over the stretch row's 0.5%; no run has yet split the total by block.

## Channel and logic

- **Slope read during the S/H's start.** The first whole-channel run missed the residue by -55 mV at tt. The S/H window for the first step read began 0.1 us before the second slope read. The PMOS follower's start pulled about 120 nA through its gate capacitance from VOUT, IN moved 1.6 mV, and VOUT sat 10 mV high while the follower slewed, so the slope read 1.3% high. No S/H window now starts within 0.5 us before a VOUT read, and the error at tt is -0.55 mV (`signoff run`, schematic).
- **Packet widths jittered by the co-simulation.** The group steps of one run scattered by 0.35%. The accumulator's input bridge samples the clock only at the simulator's time points, so each clock edge reached the logic up to 0.25 ns late, and a PULSE width could be off by 1.5 ns. Each 1 ns clock edge is now built from two sources in series, with a corner just past its 50% point. A corner is always a time point, so every edge reaches the logic at the same instant. The group steps now agree within 3 uV.
- **d_cosim does not survive a reset.** After `alterparam` and `reset`, the co-simulation came back with no ports (mismatched input counts 18/0), so one deck could not run both rates. The rate bench runs the step bench twice from Python, with the same seed, so a mismatch sample sees the same devices at both rates.
- **S/H in the noise deck.** With the sample-and-hold in the .noise deck, the operating point of the noise analysis fell back to a transient start. The noise deck loads VOUT with the S/H's input capacitance (20 fF) instead; the S/H's own sampled noise is a kT/C term.
- **Pulse count by integration.** The benches count packets as PULSE integrated over a window, in full clocks at VDDL, so a pulse cut short shows as a fraction and fails the run instead of counting as a packet.

## Tolerances

Every deck runs at reltol 1e-4 with a maximum step (`tran 2n ... 20n` in the channel decks).
The tt decks of the sign-off run were run again in plain ngspice with reltol 1e-5, on the
schematic, before the DAC's bits were built of fingers (that change moves M1's current by 1.5%):

| figure | reltol 1e-4 | reltol 1e-5 | change | allowed |
|---|---|---|---|---|
| residue (`channel`, tt) | 220.897 mV | 220.810 mV | 0.09 mV | 0.3 mV |
| residue error (`channel`, tt) | -0.548 mV | -0.545 mV | 0.003 mV | |
| packet step (`step`, tt, 27 C) | 50.0792 mV | 50.0808 mV | 0.003% | 0.02% |

The two reads of the settle check in `make trim CORNER=tt` (code 15, the second after TRIM moved
from code 31) differed by 0.0006 LSB (an LSB is 0.65 mV there), against LSB/10.

## Packet against the supply (edge charge)

At each switch edge the subtractor's D node jumps from 1.00 V to about 1.67 V for some 3 ns
(`signoff sim signoff/subtractor.toml subtractor --corner tt` prints `d_peak_v = 1.6698`),
because PH's full-swing edge couples through M3 while both switches are off. That charge reaches
IN with every packet and scales with VDDA, while the trim runs at one supply. The production
trim was run at 27 C at each corner's own supply, and the dark step bench then ran with the
code it found at both supply ends, on the schematic (`signoff sim signoff/obels.toml step
--corner C --samples 0 --at temp=27 --at vdd=... --at trim=CODE`):

| corner | trim supply | code | step at trim supply | other end | step there | change |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 16 | 50.187 mV | 3.0 V / 3.6 V | 50.133 / 50.246 mV | -0.11% / +0.12% |
| ss | 3.0 V | 23 | 50.172 mV | 3.6 V | 50.288 mV | +0.23% |
| ff | 3.6 V | 9 | 50.219 mV | 3.0 V | 50.084 mV | -0.27% |

The largest change, 0.27% at ff, is inside the 0.5% that would call for cutting the edge charge
at its cause, so the switches were left as they are. The trim codes came from `signoff sim
signoff/obels.toml step_trimmed --corner C --at temp=27` (tt 16 at 50.19 mV, ss 23 at 50.16 mV,
ff 9 at 50.21 mV), after the DAC was resized to a diode of 70 units and a fixed part of 54.

## Layout

`layout/draw_core.py` draws the three cells with the kit's PCells (`make gds`), and `make
extracted` extracts each with `signoff extract` and merges its parallel fingers with
`layout/merge_fingers.py`. Each cell's configuration signs off on the merged netlist through
`extracted`, and `signoff/obels.toml` simulates the same netlists in every channel bench.

| cell | area | fingers from Magic | devices after the merge | wiring capacitance |
|---|---|---|---|---|
| subtractor | 2935 um2 (92.0 x 31.9 um) | 106 (80 diode, 8 M1, 16 dummies, 2 switches) | 18 | 219 fF |
| trim_dac | 8028 um2 (60.6 x 132.6 um) | 790 (775 mirror, 10 dummies, 5 switches) | 40 | 1301 fF |
| level_shifter | 230 um2 (16.8 x 13.7 um) | 12 | 12 | 10 fF |

Areas and capacitances are the `area_um2` and `wiring_fF` figures of `signoff run
signoff/CELL.toml`. The dummies, whose four terminals are one net, are dropped by the merge as
LVS drops them.

The `step` deck at tt and 27 C (`signoff sim signoff/obels.toml step --corner tt --samples 0
--at temp=27 -j 1`) took 67 s of CPU on the schematic (`--schematic`) and 63 s with the layout
keys, so the merged extracted core costs no time. Unmerged, the extracted DAC alone made its own
`dac_range` bench 23 times slower (7 min 16 s against 19 s), and the extracted subtractor made
its bench five times slower. The deck then dropped to 45 s when its pre-run was cut from ten
pulses to one and the pulses between groups from two to one: the trim code is static in that
bench, so the 10 us that a TRIM change needs does not apply. The step read 50.2027 mV both ways
(extracted, tt, 27 C), to the seventh digit. A maximum step of 50 ns instead of 20 ns gave the
same 26,371 time points, since the clock edges set the steps.

- **PCell width.** The kit's PCells take `w` as the width of all fingers together, so `w=0.5u
  ng=5` drew 0.3 um fingers, the PCell's least width. Every unit row is now drawn with w equal
  to the finger width times `ng`.
- **Row pitch.** DAC rows at the diffusion spacing (0.71 um pitch) broke Gat.b1, which needs
  0.25 um between separate thick-oxide gate regions. The row pitch is 0.75 um.
- **Lone rows.** Bit 0's single row leaves its inner diffusion strips unwired, and a bare strip
  is under the least Metal1 area (M1.d). Each such strip has a short Metal1 stub.
- **Gate contacts.** Poly contacts at the edge of a DAC gate column fell outside the IREF bar,
  which must keep 0.22 um from the wide VSS rail (Cnt.h, M1.c). The contact rows are inset
  0.25 um in each column.
- **pSD notch.** The subtractor rows' pSD left a 0.1 um notch in the 0.9 um gaps beside the
  dummy rows (pSD.b). One pSD now covers the whole array.
- **Packet 0.5% low on the first subtractor layout.** The D wire passed 0.2 um from the PHB
  gate's poly end, so PHB coupled 12 aF more into D than PH did (0.187 against 0.175 fF), and the
  packet read 9.951 fC against 10.000 fC at tt. D now reaches the switches' shared drain from
  the well tap below, centred between the gates; both couplings are 0.173 fF and the packet is
  9.992 fC.
- **Edge skew in the level shifter.** The two cross-coupling risers had different lengths, so
  the two break-before-make times differed by 19 ps. Both risers now start at the lower track
  (3.685 against 3.688 ns at tt, extracted).
- **Metal1 spacing in the level shifter.** A Via1's Metal1 pad sat 0.174 um from the lv strips
  (M1.b). That via uses the input pad as its Metal1 enclosure.
- **Substrate of the subtractor.** The subtractor has no VSS port and no N+ in the substrate,
  so it has no ptap; Magic names the substrate `untied_substrate`, and the channel's other cells
  tie it to VSS. The DAC's VDDA port has no device since the diode moved into the subtractor; it
  is an n-well guard ring with ntaps around the array, which LVS accepts.
- **Subtractor bench edges.** The extracted level shifter's edges come about 0.35 ns later than
  the schematic's (break-before-make 3.69 against 2.94 ns at tt), so the subtractor bench takes
  its gate edges from the extracted shifter: the switch-off edge 0.55 ns after the pulse edge in
  0.3 ns, the switch-on edge 3.35 ns after it in 1.4 ns.

## Packet mismatch by source

The packet mismatch was split by runs with mismatch on one part only: every other device
instance got `mm_ok=0`, which switches off the kit's own mismatch draw, and the 30-sample step
run (`signoff sim` of the `step` bench, tt, 27 C, the row's fixed seeds) ran on copies of the
schematics. These runs came before the switches were resized below.

| part with mismatch | sigma/mean | what sets it |
|---|---|---|
| all (the reference run) | 0.713% | |
| M1 and its PMOS diode | 0.193% | 120 um2 of M1 at gm/I of 3.2/V |
| the DAC's NMOS units | 0.208% | 5 x 350 um2 levels of the diode at gm/I near 9/V |
| the switches M2 and M3 and the DAC's bit switches | 0.429% | the channel charge of M2 and M3 |
| the level shifter | 0.058% | the width of the pulse |
| the rest (CTIA, bias, S/H, Cf) | 0.140% | |
| none | 0.005% | the run's numerical floor |

The parts add to 0.54% in root-sum-square against 0.71% in the full run. Each part run draws
afresh, and in the full run M3's length draws happened to spread 3.85 nm against the kit's 3 nm;
with the full run's own draws and the in-channel sensitivities, the switches give 0.60% and the
CTIA offset 0.10% there. The rise from the 0.58% of the first channel is mostly the draw; the
DAC's resize adds about 0.01% in quadrature.

The switches dominate through the kit's fixed 3 nm spread of width and length, not through
their threshold: a fit of the switch run on the drawn W, L, Vt and beta of M2 and M3 explains
its variance (R2 = 1.000), with dL giving 0.305%, dW 0.142% and Vt 0.097% per switch by
estimate. M2 and M3 move the step equally and oppositely per nm of L (51 uV) and of W (24 uV):
their wells are tied to D, each gate edge couples through the gate-to-well capacitance into D,
which empties into IN, and the packet relies on the two couplings cancelling. The coupled
error scales with the other dimension times 3 nm, so smaller switches cut it. The budget's 0.10%
for switch charge is the share that missed. The rest is Cf (0.087% by estimate) and the CTIA's
offset (1.74 mV sigma at -0.058% per mV, since D swings between VB and IN).

Two attempts on the stretch row of 0.5%, each run at tt and 27 C with 30 samples on an
experimental copy of the schematics (`signoff sim` of `step`):

1. M1 and its diode at half the width and twice the length (0.75 x 160 um, the same area), which
   halves gm/I: 0.702%. M1's share was too small for this to matter. Not kept.
2. M2 and M3 at 0.5 x 0.4 um instead of 1 x 0.5 um: 0.493%. The packet change between 1 and
   5 MHz of the subtractor alone stays at 0.05% or less at every corner, and the DAC's range is
   untouched. Kept, and drawn.

With the smaller switches drawn, `signoff run signoff/obels.toml` reads 0.37%, 0.36% and 0.35%
at -20, 27 and 85 C on the extracted core (30 samples, tt), which meets the stretch row; the
binding row of 1% gains margin with it.

## Output noise

At tt the estimate is 850 uV, from the CTIA's `.noise` (585 uV), the packets' charge noise
(581 uV, from gm of M1 = 322 nS) and the two kT/C terms (144 uV each). Per-device noise from
`.noise` with a summary point (tt) puts most of the CTIA's term in the input pair (xm1, xm2)
and the PMOS mirror (xm5, xm6), with the cascodes next. The integrator's output noise is close
to 2kT gamma (1 + gm_mirror/gm_input) NG / C_load, so at a set loop bandwidth it falls only with
more load capacitance, and with it more current. Three attempts, each run with the `noise`,
`ctia_loop` and `ctia_swing` benches at tt, ss and ff on experimental copies of the schematics:

1. The CTIA's PMOS mirror at 2.5/4 um instead of 10/1 um, for less mirror gm: the CTIA term fell
   from 585 to 528 uV at tt, and the phase margin from 84.6 to 75.4 deg, the gain from 79.2 to
   76.4 dB and the swing at ss from 1.71 to 1.60 V. Total 811 uV at tt. Not kept.
2. M1 and its diode at half the width and twice the length: gm of M1 fell from 322 to 158 nS
   and the packet term from 581 to 407 uV; totals of 741, 660 and 842 uV at tt, ss and ff. Not
   kept, since it does not meet the row alone and did nothing for the mismatch.
3. The CTIA at twice the current (16 tail units, input pair, cascodes and mirror twice as wide)
   with a 200 fF load capacitor at VOUT: the CTIA term fell to 426 uV at tt and 508 uV at ff, with
   79.2 dB and 83.1 deg at tt, and 1.71 V of swing at ss. Combined by hand with attempt 2, the
   total would be about 623 uV at tt and 699 uV at ff, but the CTIA alone adds 26 uW (71 uW of
   the 80 uW at tt), the noise deck's operating point failed at ss, and the benches' bias checks
   would need their 8 uA window moved. Not kept: it trades most of the power margin of a binding
   row for one stretch row met by 1 uV at ff.

The stretch row stays unmet: `signoff run signoff/obels.toml` estimates 849, 770 and 946 uV at
tt, ss and ff with the core extracted.

The noise bench's M1 gm at ss read 608 nS on the kept design and 1452 nS with the CTIA of
attempt 1, while tt reads 322 nS; with the longer M1 of attempt 2 it read 170 nS at ss. The
ss figure of the kept design is therefore suspect, and the packet term at ss (734 uV) with it;
the cause was not found.

## Crossings

Each block's shortest bench ran once, outside CI, on the schematic at the crossings that the
specification's ranges allow, before the subtractor's switches were resized. Each case ran as
`signoff sim CONFIG BENCH --corner CASE -j 1` on a scratch configuration holding the cases as
corners and the benches of `signoff/obels.toml`, `signoff/subtractor.toml` and
`signoff/trim_dac.toml`. Every bench ran at both supply ends; the table gives the end that hurts
each block (VDDA 3.0 V for the CTIA's loop and swing, the S/H and the DAC, whose headroom it
sets; 3.6 V for the bias start-up and the subtractor, whose coupling it sets), and the other end
was never worse by more than 1.3 dB of gain.

| case (process, VDDA / VDDL, temperature, passives) | bench | figure | limit | met |
|---|---|---|---|---|
| ff, 3.0 / 1.08 V, 85 C, bcs | ctia_startup, ctia_loop, ctia_swing | ratio 1.000; 77.3 dB, 84.8 deg; room below 0.316 V | 0.9 to 1.1; 60 dB, 60 deg; 0.25 V | yes |
| | level_shifter | width change -0.08 ps; break-before-make 3.72 ns | +-0.5 ns; > 0 | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.145%; 0.013%; 0.0019%; 21.96% | 1%; 0.3%; 0.5%; 20% | yes |
| sf, 3.6 / 1.08 V, -20 C | level_shifter | width change -0.01 ps; width 99.90 ns; break-before-make 2.48 ns | +-0.5 ns; > 0 | yes |
| sf, -20 C (3.6 V: start-up, subtractor; 3.0 V: the rest) | ctia_startup, ctia_loop, ctia_swing | 1.000; 81.1 dB, 84.4 deg; swing 1.693 V, room 0.502 V | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.182%; 0.024%; 0.0435%; 21.99% | | yes |
| sf, 85 C (ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 82.3 dB, 84.6 deg; 1.584 V, 0.341 V | | yes |
| | level_shifter (3.6 / 1.08 V) | -0.1 ps; break-before-make 3.58 ns | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.095%; 0.027%; 0.0033%; 21.89% | | yes |
| fs, -20 C (ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 71.2 dB, 84.9 deg; 1.693 V, 0.487 V | | yes |
| | level_shifter, sample_hold, sh_gain, subtractor, dac_range | 0.07 ps, 2.66 ns; 0.248%; 0.011%; 0.032%; 22.01% | | yes |
| fs, 3.0 / 1.32 V, 85 C | level_shifter | width change -0.02 ps; width 100.02 ns; break-before-make 3.86 ns | | yes |
| fs, 85 C (other blocks, ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 77.2 dB, 84.7 deg; 1.582 V, 0.342 V | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.170%; 0.014%; 0.0039%; 21.90% | | yes |
| ss, 3.0 / 1.08 V, -20 C, bcs | all eight benches | 1.000; 84.3 dB, 84.5 deg; 1.671 V, 0.479 V; 0.2 ps, 3.00 ns; 0.227%; 0.019%; 0.0041%; 21.92% | | yes |
| ff, 3.6 / 1.32 V, 85 C, wcs | all eight benches | 1.000; 69.4 dB, 85.2 deg; 2.181 V, 0.344 V; 0.08 ps, 3.11 ns; 0.072%; 0.043%; 0.014%; 22.18% | | yes |
| fs, 3.0 / 1.32 V, -20 C, wcs (beyond the list) | ctia_loop | 65.6 dB, 85.5 deg, unity gain 3.78 MHz | 60 dB, 60 deg | yes |

No block stopped working and no limit was missed, so no crossing became a row. The thinnest
margins are the room below VREF when hot (0.316 V against 0.25 V, set by temperature) and the
CTIA's DC gain where passives and transistors cross. At ff with wcs passives the input pair's
drain sits 30 mV into triode (Vds - Vdsat of XM1 from the operating point), because NCAS comes
from a strongly inverted stack whose VGS falls with the bias current, while the weakly
inverted pair's source hardly moves. The gain is then 69.4 dB, under the 70 dB design target
but over the 60 dB limit, and 65.6 dB with a unity gain of 3.78 MHz at fs, -20 C, wcs. The
NCAS stack was left as it is.

## CI time

`signoff run signoff/obels.toml` with the core drawn took 29.3 minutes on 8 cores and 9,985
CPU-seconds (`/usr/bin/time`), while other simulations shared the machine for part of the run.
From the run folders' file times (wall seconds of each run, one thread each):

| bench | runs | seconds |
|---|---|---|
| step_trimmed (nine trim searches) | 9 | 5,607 |
| step (the mismatch rows, 30 samples at three temperatures) | 90 | 4,227 |
| rate | 3 | 1,262 |
| channel | 3 | 504 |
| sample_hold, sh_gain, ctia_swing, ctia_startup, noise, ctia_loop | 24 | 160 |

The three drawn cells' own sign-offs took 17, 31 and 12 s of wall time. After that run, the
trim's reads keep one pulse between groups instead of two, and a read at a static code (the
first and the last of each search) keeps the step bench's one-pulse pre-run, since only a TRIM
change needs the 10 us wait. The trim at tt, 27 C read every code within 0.1 uV of the run
before (`signoff sim signoff/obels.toml step_trimmed --corner tt --at temp=27`: code 16, 50.2188
against 50.2189 mV in the search, 50.2163 against 50.2165 mV in the final read).

`.ci/run` on a fresh clone of commit f53d990, with an empty HOME and a copy of the shared
folder beside it, passed in 1,522 s (25.4 minutes) of wall time and 9,006 CPU-seconds on 8
cores, while other jobs used up to three cores for part of the run. `make typical` and `make
layout` then ran in the same clone and passed (residue error -0.24 mV at tt).

## Accumulator

`python3 -m obels.pfm_bench` runs the two Icarus benches of `rtl/tb/`: 551 pulses checked
against the reference model and 0 failures; with the planted fault (the clamp at 32768 dropped)
it counts 236. `flow/run.sh` takes the accumulator through the stock flow in 65 s on two cores
and reads setup slack 4.379 ns (slow) and 4.625 ns (fast), hold slack 0.325 ns (slow) and
0.106 ns (fast), and no DRC or antenna violation (`signoff sim signoff/obels.toml pfm_bench
pfm_flow`). The worst setup path is clk to PULSE against its 5 ns output budget; the worst hold
path is PULSE at the fast corner, repaired up to the 0.1 ns hold margin. Both corners use the
flow's nominal extraction, with the 5% derate standing for RC corners.

- **Core off the row grid.** A core at y = 17.64 um, on the 0.42 um track pitch, was moved to
  18.90 um by the floorplanner (IFP-0028), which lost a row: rows sit on the 3.78 um row pitch
  from the die's origin. The core now starts at 18.90 um with 18 rows.
- **Parasitic check on dummy loads.** The first measurement stopped on three unannotated
  drivers, the clock tree's dummy loads, whose outputs have no net. Only drivers whose net has a
  load must now carry parasitics.
- **Synthesis clock period.** The flow derives ABC's clock period in two ways that differ by a
  factor of 1000, so `ABC_CLOCK_PERIOD_IN_PS` is set explicitly.

The routed netlist (`6_final.v`) was compiled for Icarus with the kit's cell models and run once
in place of the RTL in the channel deck's `d_cosim`, outside CI (`signoff sim signoff/obels.toml
channel --corner tt` on a copy of the project whose `build/rtl/pfm_accumulator.vvp` was the
netlist's): 76 packets, residue 210.886 mV against 211.128 mV expected, an error of -0.2417 mV,
the same to the digit as with the RTL. The same netlist passed the self-checking bench with no
failure. The cell models' `specify` blocks were stripped from a run-time copy, since Icarus 13
refuses `ifnone` with an edge-sensitive path, and their `delayed_` nets were tied to the pins
they stand for; the netlist ran without delays.

## Model

`obels/model.py` takes its parameters at each corner from copies of `ctia_swing` (pedestal, Cf,
gain droop, swing, room below VREF), `sh_gain` (S/H gain and offset), `noise` and the dark step
bench at 1 MHz and 2.5 MHz, works out the channel's residue from them and the accumulator's
arithmetic, and compares it with one run of `channel`. It takes about 290 CPU-seconds a corner.

- **Slope and packet read at different levels.** The first model missed by +1.16, +0.53 and
  +2.05 mV at tt, ss and ff: the slope was read about 0.17 V above VREF and the packet about
  0.1 V below it, while the residue run sits near VREF, and the CTIA's gain rises 0.06 to 0.09%
  per volt above VREF. Both are now brought to VREF with the measured droop, and the output
  follows dv/du = 1 - droop v. The match is then +0.38, -0.02 and +0.91 mV.
- **Reads lost to `linearize`.** `meas` results taken before `linearize` are lost, because it
  starts a new plot; the model takes the pedestal from the swing deck's printed string.
- **S/H gain range.** A plausibility range of 0.9 to 1.1 for the S/H gain refused the planted
  fault's gain outright; the range is now the trim's 0.5 to 1.5, so a moved gain is printed.

The planted fault `sh_well_vdda` (the follower's n-well on VDDA) moves the model's S/H gain from
0.992 to 0.743 at tt and fails `sh_gain_match` at tt (0.334%) and ss (0.398%), while ff reads
0.286%. The trim sweep (`make trim-sweep`, recorded in `docs/trim_sweep.csv`) holds TRIM static
from t = 0: with the step bench's TRIM moving at 200 ns, the first read came 1.4 us later, short
of the 10 us a TRIM change needs, and code 0 read 38.689 mV against 38.750 mV settled.

With the model, the accumulator's benches and its flow added, `.ci/run` on a fresh clone of
commit 8fde8e1 passed in 1,429 s (23.8 minutes) of wall time and 9,708 CPU-seconds on 8 cores,
and `signoff run` ended SIGNOFF PASS on all four configurations, with the three planted faults
of the channel and the layout fault of the DAC caught. A one-core channel run shared the
machine for its first three minutes.

`.ci/run` on a fresh clone of commit 4913238 (the model's plots install matplotlib where it is
missing), with an empty HOME, passed in 1,397 s (23.3 minutes) of wall time and 9,739
CPU-seconds on 8 cores, with SIGNOFF PASS on all four configurations and all four planted faults
caught. In the same clone `make model` then ran in 13.7 minutes (it installed matplotlib, which
that machine lacked) and printed the same three `residue_match_mv` and the same frame as the
committed datasheet; `make datasheet` rewrote `docs/datasheet.md` with every figure unchanged.
