# wurquadmix

wurquadmix is the second downconverter of a 2.4 GHz low-IF receiver on SKY130. It
takes the 188 MHz first IF from a 100 ohm differential source to a 10 MHz second IF
through a passive double-quadrature Weaver mixer, and its main figure is image
rejection at IF2. The LO runs at 178 MHz on the low side, so the image sits at
168 MHz. The mixer switches are padded by matched res_high_po isolation and
polyphase resistors, so the conversion gain of each path is set by resistor ratios
rather than by switch on-resistance. A matched I/Q pre-amplifier follows the first
IF2 polyphase stage, so the noise of the later stages and of the output amplifier
counts divided by its gain. The circuit is a 1.8 V port of the 3.3 V design in
F. Behbahani et al., "A 2.4-GHz Low-IF Receiver for Wideband WLAN in 0.6-um CMOS:
Architecture and Front-End", IEEE Journal of Solid-State Circuits, 2000 (sections
IV-C to IV-E).

## 1 Block diagram

The chain is shown below, with the drawn blocks marked.

```
            vdda                                                                        vdda
             |                                                                           |
 if1_p --+--[if1_amp]--+--[ppf_if1]==4==[mixer_core]==4==[if2_pre]==4==[ppf_if2]==+==[if2_amp]--> if2_p
 if1_n --+  cascode CS |   2 stages,     16 switches,     I and Q      stages    |   CS pair,      if2_n
            + followers|   400 ohm       8 isolation R,   CS pairs     2 to 5    |   followers
                       |                 IF2 stage 1      (drawn)      (drawn)   +==[if2_term]
                       |                 (drawn)                                    Q phases, copy
 lo_ip lo_qp lo_in lo_qn --[lo_drv] x 4 --> switch gates                            of if2_amp
   (vddlo)                                          [bias_gm] constant-gm reference, nbias ncas ngate
```

Phase order is I+, Q+, I-, Q- everywhere, and LO_Q lags LO_I by 90 degrees. The
wanted tone leaves the mixer with Q2 lagging I2, and the IF2 polyphase filter
passes that sequence and rejects the other. Stage 1 of the IF2 filter sits in the
drawn mixer core. One drawn cell, if2_pre, holds two identical pre-amplifiers
behind it, one on the I phases and one on the Q phases, which drive stages 2 to 5
(ppf_if2, drawn as one cell). Only the I phases are
amplified to the output. The Q phases see an exact copy of the output amplifier with
a copy of the load (if2_term), so the last filter stage is loaded equally.

The blocks are listed below.

| block | file | function |
|---|---|---|
| bias_gm | xschem/bias_gm.sch | constant-gm reference with start-up; nbias, ncas and ngate lines, each with 14.5 pF of MIM decoupling |
| if1_amp | xschem/if1_amp.sch | ac-coupled cascode CS pair with 380 ohm loads, 1.84 mA NMOS followers |
| ppf_rc | xschem/ppf_rc.sch | one four-phase RC polyphase stage |
| ppf_if1 | spice/ppf_if1.spice | two 400 ohm stages, 200 and 170 MHz |
| lo_drv | xschem/lo_drv.sch | tapered CMOS inverter chain, one per LO phase |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | 16 switches, 8 isolation resistors of 500 ohm, IF2 stage 1 (500 ohm, 19.5 MHz) |
| if2_pre | xschem/if2_pre.sch, layout/if2_pre.tcl | two ac-coupled CS pairs (I and Q), W 200 / L 1 um, 0.75 mA tails at L 3 um, 40 ohm degeneration a side, 1.8 kohm loads, each resistor sized for the I/Q gain match |
| ppf_if2 | xschem/ppf_if2.sch, layout/ppf_if2.tcl | IF2 stages 2 to 5 device by device, 0.7 to 2 kohm, even unit counts for exact centroids |
| if2_amp | xschem/if2_amp.sch | 14.5 pF coupling, ac-coupled CS pair, W 400 / L 0.5 um, 2 kohm loads, 0.14 mA followers |
| if2_term | xschem/if2_term.sch | copy of if2_amp and of the 10 kohm and 2 pF load on the Q phases |
| wurquadmix | spice/wurquadmix.spice | top cell |

The top cell's ports are listed below. Both supplies are tied to one 1.62 to 1.98 V
supply in every testbench.

| port | direction | description |
|---|---|---|
| if1_p, if1_n | in | IF1 input, ac-coupled on chip |
| lo_ip, lo_qp, lo_in, lo_qn | in | four-phase LO, CMOS levels, 178 MHz |
| if2_p, if2_n | out | IF2 output, into 10 kohm in parallel with 2 pF |
| vdda | supply | amplifiers and bias |
| vddlo | supply | LO drivers |
| vss | ground | ground and substrate |

## 2 Results

The table below gives the figures of the specification's rows and the project's own
rows as printed by `signoff run signoff/wurquadmix.toml` in the CI run of `.ci/run`
on a clean clone at commit 33bc8a3. That configuration, mixer_core.toml and
ppf_if2.toml ended in SIGNOFF PASS, and if2_pre.toml in SIGNOFF OPEN with its
row pre_iq_mc in `signoff/pending` (section 2.2). Every chain bench simulated the
extractions of the three drawn blocks, mixer_core, if2_pre and ppf_if2
(capacitance only, parallel fingers merged, section 3), with the other blocks as
schematics; signoff's own printout calls this "met on the schematic" because the
configuration still holds blocks that are not drawn. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 105 C, low). The model column gives the system model's figures (section
2.3) from the model bench in the same CI run, at tt only; the model was not run
at the other corners on this chain.

| row | figure | limit | tt | ss_cold | ff_hot | source | status | model (tt) |
|---|---|---|---|---|---|---|---|---|
| ir_tt | image rejection, 10 MHz IF2 (dB) | >= 50 | 71.6 | | | three drawn blocks extracted | met | 71.2 |
| ir_corners | image rejection (dB) | >= 40 | 71.6 | 63.9 | 70.6 | three drawn blocks extracted | met | 71.2 |
| ir_mc | image rejection, least of 8 mismatch seeds (dB) | >= 40 | 64.8 | 59.8 | 63.1 | three drawn blocks extracted | met | |
| gain | IF1 pins to IF2 output, into 10 kohm and 2 pF (dB) | >= 0 | 10.50 | 8.82 | 11.97 | three drawn blocks extracted | met | 10.44 |
| idd | supply current, LO drivers included (mA) | <= 12 | 10.79 | 7.89 | 15.32 | three drawn blocks extracted | met (row at tt) | |
| if1_gain | IF1 amplifier gain, loaded (dB) | 6 to 10 | 9.25 | 8.77 | 9.55 | three drawn blocks extracted | met | |
| noise | input-referred at 10 MHz, estimate (nV/rtHz) | <= 20 | 14.3 | 13.7 | 14.7 | three drawn blocks extracted | met | |
| noise_ss_hot | the same at ss, 1.62 V, 105 C, passives high | <= 20 | | 19.1 | | three drawn blocks extracted | met (own row) | |
| noise_ff_cold | the same at ff, 1.98 V, -40 C, passives low | <= 20 | | | 10.8 | three drawn blocks extracted | met (own row) | |
| iip3 | two-tone IIP3, 187 and 189 MHz (dBm) | >= -10 | -7.15 | | | three drawn blocks extracted | met | |
| startup | reference current ratio after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic (bias_gm alone) | met | |
| bias_settle | overshoot of nbias after a 2 uA step into the bias loop (%) | <= 10 | 0.0007 | 0.0003 | 0.0015 | three drawn blocks extracted | met (own row) | |
| model_ir | model against transistors, 188 and 169 MHz (dB) | <= 3 | 0.06 | | | model and extracted blocks | met | |
| model_ir_edge | the same at 192 and 163 MHz (dB) | <= 3 | 1.30 | | | model and extracted blocks | met (own row) | |
| model_band | model, 5 to 15 MHz, stretch (dB) | >= 55 | 63.6 | | | model | met (stretch) | |

The drawn blocks' own configurations read the rows below in the same run, on their
extracted netlists alone.

| configuration | row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| mixer_core | gain_spread, largest minus smallest output gain (dB) | <= 0.15 | 0.0047 | 0.0040 | 0.0091 | met |
| mixer_core | core_sequence, image in the passing sequence (dBc) | <= -70 | -84.3 | -78.9 | -81.3 | met |
| if2_pre | pre_iq_layout, I/Q error against the schematic (%) | <= 0.05 | 0.0030 | 0.0027 | 0.0033 | met |
| if2_pre | pre_iq_mc, sigma of the I/Q gain error over 8 seeds (%) | <= 0.1 | 0.136 | 0.174 | 0.103 | not met, pending |
| ppf_if2 | filter_layout, sequence rejection against the schematic (dB) | <= 1 | 0.43 | 0.54 | 0.28 | met |

Each configuration read zero DRC errors and an LVS match. All six planted faults
were caught: startup_removed read 0 at every corner, ppf_if2_cap_decade (the
drawn stage-3 capacitors a decade low in script and schematic) read 44.3 dB at tt,
m5_gate_wrong_phase and ppf_if2_unit_missing failed LVS, track_order_fixed read
-62.5 to -60.7 dBc and if2_pre_long_route read 0.137 to 0.144%. model_ir is judged
at the bench's own pair, 188 and 169 MHz, with the model bench's own chain run at
reltol 1e-4 (71.27 dB against the model's 71.21 dB), and model_ir_edge at 192 and
163 MHz at reltol 3e-4 (65.39 against 64.09 dB). The two own noise rows hold crossed
corners at which the noise once came close to the limit (doc/records.rst section
3). The same run printed the figures below, which no row limits. The IIP3 shares
are referred to the available power of the source and add as 1/P.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level at the if2_pre inputs over the IF1 pins (dB) | -4.91 | -5.78 | -4.26 |
| image in the passing sequence at the mixer outputs (dBc) | -89.3 | -79.9 | -70.9 |
| the same at the IF2 filter output (dBc) | -82.4 | -77.0 | -69.4 |
| drift of the if2_pre gate common mode over the window (mV) | 0.19 | 0.31 | 0.11 |
| drift of the if2_amp gate common mode over the window (mV) | 0.06 | 0.05 | 0.05 |
| ripple on ncas at -30 dBm per tone (mV peak to peak) | 0.14 | 0.15 | 0.14 |
| noise of if2_amp, stages 2 to 5, if2_pre, mixer_core, if1_amp (nV/rtHz, input-referred) | 8.4, 7.6, 6.9, 3.9, 3.4 | 8.4, 7.1, 6.4, 3.7, 3.1 | 8.1, 7.9, 7.4, 4.1, 3.6 |
| the same at ss, 1.62 V, 105 C | | 11.9, 10.2, 8.7, 4.7, 3.8 | |
| IIP3 share of if1_amp, if2_pre, stages 2 to 5 with if2_amp (dBm) | -2.20, -0.61, -3.60 | | |

Against the run at edc461b, with only the mixer core drawn, the extractions of
if2_pre and the filter took 1.4 dB of chain gain at tt before the fix below,
because the filter's internal nodes carry about 540 fF each to ground and the
if2_pre gates about 0.5 pF. noise_ss_hot then read 21.6 nV/rtHz. The if2_pre
degeneration was lightened from 67 to 40 ohm and the if2_amp and if2_term coupling
capacitors doubled to 14.5 pF (doc/notes/noise_drawn_blocks.rst), which brought
the gain to 10.50 dB at tt and the noise at the crossing to 19.1 nV/rtHz. The
lighter degeneration costs intercept: if2_pre's share moved from +0.17 to
-0.61 dBm and the chain's IIP3 from -6.63 to -7.15 dBm. Image rejection fell from
73.2 to 71.6 dB at tt and from 65.8 to 63.9 dB at ss_cold, and the least ir_mc seed
at ss_cold from 61.8 to 59.8 dB.

### 2.1 Limits of the figures

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
chain is run by .noise with the switches held static in each of the four states
with two adjacent LO phases on, and the output noise is referred to the input by
the conversion gain of the bench's own transient run.

Image rejection near 80 dB at the bench's tone pair sits on the simulator's
numerical floor, which is -70 to -85 dBc near 9 MHz at the default tolerances.
chain_tone therefore runs at reltol = 3e-4, where the figure of the schematic at
ff_hot moved from 60.6 to 67.2 dB and did not move again at 1e-4
(doc/notes/rejection_ff_hot.rst). Figures above about 70 dB are good to a few dB
only.

### 2.2 Mismatch

`ir_mc` runs chain_tone with eight fixed mismatch seeds at each corner on the
extracted core. In the CI run above the seeds read 67.1 to 97.2 dB at tt, 61.8 to
78.2 dB at ss_cold and 62.6 to 99.9 dB at ff_hot. `make mc100` runs 100 seeds at tt
and ff_hot. On the resized chain at fe33b48 their least is 62.9 and 61.2 dB, their
mean 71.8 and 70.7 dB and their sigma 6.04 and 7.29 dB, against 54.6 and 56.5 dB,
66.5 and 65.0 dB and 6.65 and 5.47 dB before the resize (doc/records.rst section 4,
doc/mc100_hist.png). The random leak beyond the nominal one is 2.83e-4 rms at tt and
3.18e-4 at ff_hot, against about 5.7e-4 before.

The image leak L (image over wanted at the output, each over its own input tone, a
complex ratio) was measured class by class with one element of each class
perturbed (`make classes`, doc/notes/mismatch_classes.rst). The rms share of a
class is sqrt(N) abs(S) sigma, with S the leak's sensitivity to one element and
sigma that element's mismatch from the kit's coefficients and its size. The
largest shares are given below, at tt on the chain as first signed off (commit
756ab9b) and on the resized chain (commit fe33b48) at tt and ff_hot.

| class | N | first, tt | resized, tt | resized, ff_hot |
|---|---|---|---|---|
| isolation resistors of mixer_core | 8 | 1.84e-4 | 1.85e-4 | 1.76e-4 |
| IF2 stage-1 resistors | 4 | 1.29e-4 | 1.28e-4 | 1.22e-4 |
| if2_pre tail, I against Q | 2 | 6.38e-4 | 1.12e-4 | 1.05e-4 |
| if2_pre degeneration | 4 | 1.14e-4 | 0.48e-4 | 0.57e-4 |
| IF2 stage-2 resistors | 4 | 0.48e-4 | 0.48e-4 | 0.54e-4 |
| if2_pre loads | 4 | 0.83e-4 | 0.39e-4 | 0.54e-4 |
| if2_pre gate-bias resistors | 4 | 1.52e-4 | 0.17e-4 | 0.26e-4 |
| every other class, root-sum-square | | 0.3e-4 | 0.3e-4 | 0.4e-4 |
| root-sum-square of all | | 7.1e-4 | 2.65e-4 | 2.62e-4 |

On the first chain the if2_pre tail devices (W 205 / L 0.5 um, one for each
pre-amplifier) gave 81% of the leak power: a threshold step moves one tail's
current and so that pre-amplifier's gain against the other's, and behind stage 1
the image is only about 9 dB under the wanted tone. At a fixed current a device's
current mismatch falls as one over its length, so the tails went to L 3 um at the
same 0.75 mA at tt. The gate-bias resistors (a 0.69 um wide unit), the
degeneration and the loads were redrawn as wider or longer units of the same
resistance. What is left is mostly the core's isolation and stage-1 resistors,
which are drawn at the kit's widest unit and would need more layout area.

The 100-seed record and the class table were made with only the mixer core
drawn, and neither was rerun on the present chain, whose if2_pre and IF2 filter
are drawn too and whose if2_pre degeneration is 40 ohm. The class table used the
generic res_high_po mismatch terms for every resistor. The extracted units are
the kit's 5.73 um subcircuit, whose body term is 3.7% um against 2.06% um, so the
two largest classes (the drawn core's isolation and stage-1 units) are about 1.58
times larger on the extracted core than listed. `make classes` now takes the
subcircuit's own terms for extracted units.

Every drawn block is extracted unit by unit, so each resistor unit, MIM unit and
transistor of the three drawn blocks draws its own mismatch in ir_mc. Each merged
transistor is written as one finger with m and mult equal to its finger count, so
its mismatch term uses the area of the whole device. In the schematic cells,
devices written with m = N share one mismatch draw, resistors written with
mult = N have their sigma divided by the square root of N, and MIM arrays written
with MF and m get the sigma of one unit, which is pessimistic by the square root
of the unit count.

The I/Q gain error of the drawn if2_pre alone is the row pre_iq_mc of
signoff/if2_pre.toml (sigma over 8 seeds, at most 0.1%). It is not met and stands
in signoff/pending: the CI run read 0.136, 0.174 and 0.103% at tt, ss_cold and
ff_hot, and 32 seeds at ss_cold read 0.113%. At 67 ohm of degeneration the same
32 seeds read 0.091%, but the chain then missed noise_ss_hot
(doc/notes/noise_drawn_blocks.rst). The tail mirrors give about 0.08% of it.

`make model_yield` predicts the spread of the image rejection from each element's
sigma and its sensitivity in the model's own block runs, 100 draws in well under a
second once the 25 perturbed block runs of a corner are made (90 to 98 min of CPU
time a corner). On the chain of fe33b48 (601629c, mixer core extracted, generic
resistor terms) it read as below against the 100-seed record of the same circuit
(doc/notes/model_yield.rst).

| figure (dB) | tt, model | tt, record | ff_hot, model | ff_hot, record |
|---|---|---|---|---|
| least of 100 | 60.84 | 62.9 | 61.63 | 61.2 |
| mean | 70.94 | 71.8 | 68.55 | 70.7 |
| sigma | 4.98 | 6.04 | 4.42 | 7.29 |

At tt the mean and sigma agree within the 2 dB aimed at. At ff_hot the mean is
2.15 dB and the sigma 2.87 dB under the record: the model's nominal rejection at
that corner already sits 1.9 dB under the chain's, and the spread there is shaped
by elements that no class perturbs. Run again at fa9bd43 on the present chain,
with the extracted units' own resistor terms, the model predicts a least, mean and
sigma of 58.1, 69.0 and 6.06 dB at tt and 59.4, 67.3 and 5.09 dB at ff_hot, from a
random leak of 4.0e-4 rms, most of it the drawn core's isolation and stage-1 units
(doc/notes/model_yield.rst section 6). No 100-seed record of this chain exists to
hold it against; by the model its least would sit near 59 dB.

### 2.3 System model

`model/system.py` writes the chain as phasor transfers per phase. The IF1
amplifier and filter give the four IF1 phases per volt at the pins. Each switch
multiplies its IF1 phase by its on-time, whose first Fourier coefficient c1 is read
at the switch gate with the LO running, so a tone above the LO lands at IF2 through
conj(c1) and the image below it through c1 with its phasor conjugated. The mixer
paths are 2 x 4 matrices from the IF1 filter outputs to the stage-1 outputs, one
for each static LO state, split into one matrix per LO phase. if2_pre, stages 2 to
5 and the output amplifier are 2 x 2 (I, Q) transfers. Every matrix comes from the
block runs of `model/blocks.py` at the same corner: .ac of the whole chain in each
of the four static LO states, with ac-only current injections at the IF1 filter
outputs and at the stage-1 outputs, so every block keeps its real source and load.
A single mis-sized element therefore shows up in the model as it does on the
transistors.

The static LO states hold the switches still, so they miss two effects of the
running LO: the stage-1 voltage is chopped back onto the IF1 filter outputs through
the isolation resistors, and each resistor node carries its charge from one mixer
node to the next at every switching. An isolation resistor 2% high was read 2.3 to
2.7 dB optimistic for that reason. `model/commutation.py` therefore builds the
stage-1 outputs from runs of the core's ports with one switch phase on at a time at
every LO sideband up to the fifth harmonic, a sweep of one switch's gate, and each
resistor node solved over one LO period with the measured gate waveforms
(doc/notes/model_isolation_resistor.rst). With it the model reads that case within
0.05 dB at 188 and 169 MHz and 0.98 dB at 192 and 163 MHz (`make model_isolation`).

The command bench `model` (`python3 -m model.bench`) runs those block simulations
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, takes the tones, qdeg and the
start state from signoff's parameters (and refuses a parameter it cannot take),
evaluates the model, and runs two chain transients of its own. The first is at the
bench's pair, 188 and 169 MHz, at reltol 1e-4, whose numerical floor lies about
10 dB under chain_tone's, and model_ir is the difference there. The second is at
192 and 163 MHz (+14 and -15 MHz) at reltol 3e-4, where the image is rejected about
10 dB less and the figure stays clear of the floor, and the own row model_ir_edge is
the difference there. One run took about 510 s of CPU time at tt on the chain
with only the mixer core drawn, of which 220 s were the chain run at reltol 1e-4
and 160 s the edge run. In the CI run at 33bc8a3, with the three blocks drawn, it
read 71.21 dB against its chain run's 71.27 dB at the bench's pair (0.06 dB),
64.09 against 65.39 dB at the band edge (1.30 dB), a least of 63.6 dB over 5 to
15 MHz and 10.44 dB of gain. The figures at the three corners below are older:
tt from the CI run at edc461b and ss_cold and ff_hot from `make model_band` at
b8b7327, both with only the mixer core drawn; `make model_band` was not rerun on
the present chain.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| image rejection at 188 / 169 MHz, model (dB) | 72.1 | 65.5 | 68.8 |
| the same, the bench's chain run at reltol 1e-4 (dB) | 73.0 | 65.5 | 70.7 |
| difference (dB) | 0.84 | 0.06 | 1.89 |
| image rejection at 192 / 163 MHz, model (dB) | 64.4 | 76.4 | 64.5 |
| the same, transistors at reltol 3e-4 (dB) | 65.1 | 80.7 | 64.5 |
| difference (dB) | 0.72 | 4.31 | 0.02 |
| least image rejection, 5 to 15 MHz, model (dB) | 64.0 | 61.7 | 60.2 |
| conversion gain at 10 MHz, model (dB) | 9.87 | 8.28 | 11.23 |
| LO quadrature error at the switch gates (degrees) | 1.003 | 1.004 | 1.003 |

Only tt is judged. At ss_cold the chain's run at 192 and 163 MHz reads 80.7 dB, on
the numerical floor of its reltol of 3e-4, so the 4.3 dB there says little; at the
bench's pair, at reltol 1e-4, model and chain agree within 0.06 dB at that corner.
At ff_hot the model reads the bench's pair 1.9 dB under the chain and the band-edge
pair within 0.02 dB.

The planted fault ppf_if2_cap_decade draws the capacitors of IF2 stage 3 a decade
low in the filter's script and schematic together, and chain_tone read 44.3 dB at
tt with it in the CI run at 33bc8a3. Before the model was
rebuilt, a patched copy of commit 019817a read 45.0 dB in the model against the
chain's 44.3 dB at the bench's pair, and the model's least rejection over the band
fell from 64.5 to 45.4 dB; that comparison was not repeated on the present model.

`make model_noise` adds the noise that the static estimate cannot see: with the LO
running, the IF1 side's own 10 MHz noise (3.75 nV/rtHz of the 14.24 at tt, with the
IF1 pair's flicker noise) leaves the band, and its noise near 178 MHz and the odd
LO harmonics folds in instead. On the chain before the if2_pre resize (commit
3328413) the model's total was 14.1, 14.7 and 13.8 nV/rtHz at the three corners,
0.1 to 0.16 below the static estimate (doc/records.rst section 8). That record was
not rerun on the present chain.

## 3 Layout

Three blocks are drawn, each by one short Magic script from the PDK's device
generators, with the placement procedures they share in layout/place.tcl:
mixer_core (layout/mixer_core.tcl), if2_pre (layout/if2_pre.tcl) and the IF2
filter stages 2 to 5 (layout/ppf_if2.tcl). Each has its own configuration of kind
analog (signoff/mixer_core.toml, if2_pre.toml, ppf_if2.toml) that runs DRC, LVS
and one row on the block alone at the three corners, and the chain's
configuration simulates their extracted netlists (capacitance only, parallel
fingers merged by `make extract`) in every chain bench, ir_mc and the model. The
pictures are generated from the GDS by `make picture`. The areas below are the
CELL.area_um2 figures of the CI run of section 2.

| block | area (um2) | matching | notes |
|---|---|---|---|
| mixer_core | 147,656 | switches in one mirrored row of halves, resistor units interdigitated with dummy ends, MIM units in common-centroid arrays | doc/notes/mixer_core_layout.rst |
| if2_pre | 137,641 | the four input devices as mirrored halves and both tails interleaved in shared cells, with dummies, loads and degeneration interdigitated with dummy ends, the coupling capacitors in a common-centroid MIM array | doc/notes/if2_pre_layout.rst |
| ppf_if2 | 388,283 | each stage's resistors as ABCD DCBA rows with dummy ends, each stage's 48 MIM units point-symmetric in one 8 x 6 array, shielded tracks in balanced orders | doc/notes/ppf_if2_layout.rst |

![mixer_core layout](doc/mixer_core_layout.png)
![if2_pre layout](doc/if2_pre_layout.png)
![ppf_if2 layout](doc/ppf_if2_layout.png)

Each block's own row is one that a symmetry slip in its layout fails. mixer_core
holds core_sequence (the image in the passing sequence at its outputs, fed a pure
sequence through the IF1 filter's impedance) and its gain spread. if2_pre holds
pre_iq_layout, the complex I/Q error of the extracted cell at 10 MHz against its
schematic, with stage 1's source impedance and stage 2 as its load. ppf_if2 holds
filter_layout, the sequence rejection of the extracted filter at 9 and 10 MHz
against its schematic with if2_pre's loads as source and if2_amp and if2_term as
load. The mismatch row pre_iq_mc holds the I/Q gain error of the extracted
if2_pre over 8 seeds and is not met (section 2.2). Four layout slips are planted:
a mixer switch gate on the wrong LO phase (LVS), every bus track of the core in one
fixed order (core_sequence), one if2_pre output routed the long way round
(pre_iq_layout) and one filter resistor drawn with one unit fewer (LVS). The
circuit fault ppf_if2_cap_decade patches the filter's script and schematic
together, because the chain simulates the extraction.

The drawn blocks carry no wire-load estimates. The route estimates between blocks
stay in the top cell, less the MIM bottom plates that the extractions now hold.

## 4 Set-up

The project needs these tools, which the `chip` machine image provides: ngspice,
xschem, Magic, KLayout, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 with numpy, pytest and matplotlib (installed by the Makefile when
missing), and `signoff`, the sign-off command. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

```
make          # netlists from xschem, the three layouts and their extractions, then one chain_tone at tt
make test     # pytest of the measurement code, then signoff run on each configuration
```

`make` (the target `main`) builds the netlists, the three layouts and their
extractions in about 45 s, then runs one nominal chain_tone at tt (no mismatch seeds, one ngspice
thread) and ends with one line that names the corner, the netlists (the extracted
drawn blocks and the other blocks as schematics) and the bench's figures, for
example `chain_tone at tt, nominal, extracted mixer_core if2_pre ppf_if2 (capacitance
only), other blocks as schematics: ir_db=71.632, gain_db=10.505, ...`. The chain
run took 224.5 s of CPU time (226 s of wall time) on an idle 8-core host at
33bc8a3, against 207 s for the same bench on the chain of 308fb39 (only the mixer
core drawn) on the same host; `CORNER=ss_cold` picks another corner. It exits
non-zero when the run fails or misses a row.

`make test` ends by printing `signoff/pending`. CI runs `.ci/run`, which installs
what is missing and calls `make test`. The CI run at 33bc8a3 on a clean clone with
an empty HOME, with nothing beside it, took 42.1 min of wall time (2527 s) and
182 min of CPU time (10,837 s user and 95 s system) on 8 cores, and exited 0. The
main configuration's rows took 1854 s of that wall time, and its two circuit
faults 325 s. Against the one chain_tone run of 308fb39 above, CI's CPU time is 53
times as long.

## 5 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels: ppf_if1 and the top cell wurquadmix |
| `layout/` | the Magic scripts of mixer_core, if2_pre and ppf_if2, their shared placement procedures (`place.tcl`) and the script of their pictures |
| `benches/` | ngspice testbenches, their shared fixture, and the corners and benches of the records |
| `model/` | measurement code (`measure.py`), bench post-processing (`post.py`), record tables (`records.py`), the finger merge of the extracted core (`fingers.py`), the spur table (`spurs.py`), the system model (`system.py`), its block runs (`blocks.py`), the mixer core with the LO running (`commutation.py`) and command bench (`bench.py`), the perturbed copies of the model's records (`perturb.py`), the image leak by mismatch class (`classes.py`), the model's mismatch yield (`spread.py`), the command benches of the drawn if2_pre and IF2 filter against their schematics (`pre_iq.py`, `filter_seq.py`), the folded noise of the model (`noise.py`, `noise_bench.py`) the datasheet plots (`plots.py`) and the command-line ends they share (`cli.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their input cases, and the planted faults |
| `doc/` | datasheet, design review, records, design notes, layout pictures and plots |

Netlists, the layout and the records are written into `build/` by make and are
never committed.
