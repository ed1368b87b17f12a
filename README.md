# wurquadmix

wurquadmix is the second downconverter of a 2.4 GHz low-IF receiver on SKY130. It
takes the 188 MHz first IF from a 100 ohm differential source to a 10 MHz second IF
through a passive double-quadrature Weaver mixer, and its main figure is image
rejection at IF2. The LO runs at 178 MHz on the low side, so the image sits at
168 MHz. The mixer switches are padded by matched res_high_po isolation and
polyphase resistors, so the conversion gain of each path is set by resistor ratios
rather than by switch on-resistance. The circuit is a 1.8 V port of the 3.3 V design
in F. Behbahani et al., "A 2.4-GHz Low-IF Receiver for Wideband WLAN in 0.6-um CMOS:
Architecture and Front-End", IEEE Journal of Solid-State Circuits, 2000 (sections
IV-C to IV-E).

## 1 Block diagram

```
            vdda                                                      vdda
             |                                                         |
 if1_p --+--[if1_amp]--+--[ppf_if1]==4==[mixer_core]==4==[ppf_if2]==+==[if2_amp]--> if2_p
 if1_n --+  cascode CS |   2 stages      16 switches      stages    |   CS pair,      if2_n
            + followers|   R-C           8 isolation R    2 to 5    |   followers
                       |                 IF2 stage 1                +==[if2_term]
 lo_ip lo_qp lo_in lo_qn --[lo_drv] x 4 --> switch gates                 Q phases, CS pair
   (vddlo)                                                     [bias_gm] constant-gm reference
```

Phase order is I+, Q+, I-, Q- everywhere, and LO_Q lags LO_I by 90 degrees. The
wanted tone leaves the mixer with Q2 lagging I2, and the five-stage IF2 polyphase
filter passes that sequence and rejects the other. Only the I phases are amplified
to the output. The Q phases see an identical input stage (if2_term), so the last
filter stage is loaded equally.

## 2 Results

The table below gives the figures of the specification's rows from the schematic
(transistor level, no layout yet), as printed by `signoff run signoff/wurquadmix.toml`.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, low).

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| ir_tt | image rejection, 10 MHz IF2 | >= 50 dB | 81.0 | | | met |
| ir_corners | image rejection | >= 40 dB | 81.0 | 73.9 | 63.7 | met |
| ir_mc | image rejection, 8 mismatch seeds, least | >= 40 dB | 65.1 | 66.1 | 55.8 | met on the schematic, see 2.1 |
| gain | IF1 pins to IF2 output, into 10 kohm and 2 pF | >= 0 dB | 3.99 | 2.69 | 4.77 | met |
| idd | supply current, LO drivers included | <= 12 mA | 10.28 | | | met |
| if1_gain | IF1 amplifier gain, loaded | 6 to 10 dB | 8.50 | 7.85 | 8.91 | met |
| noise | input-referred at 10 MHz, estimate | <= 20 nV/rtHz | 30.9 | 29.7 | 32.9 | not met |
| iip3 | two-tone IIP3, 187 and 189 MHz | >= -10 dBm | -7.57 | | | met |
| startup | reference current ratio after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| model_ir | model against transistors | <= 3 dB | | | | model not built |
| model_band | model, 5 to 15 MHz (stretch) | >= 55 dB | | | | model not built |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
chain is run by .noise with the switches held static in each of the four states
with two adjacent LO phases on, and the output noise is referred to the input by
the conversion gain of the bench's own transient run.

### 2.1 Mismatch

`ir_mc` runs chain_tone with eight fixed mismatch seeds at each corner. The seeds
gave 65.1 to 81.6 dB at tt, 66.1 to 74.5 dB at ss_cold and 55.8 to 80.8 dB at
ff_hot. The specification asks for this row with the extracted mixer core, which is
not drawn yet, so these figures come from the schematic and the layout stays open
in `signoff/pending`.

## 3 Set-up

The project needs these tools, which the `chip` machine image provides: ngspice,
xschem, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with numpy
and pytest (installed by the Makefile when missing), and `signoff`, the sign-off
command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

```
make          # netlists from xschem, then chain_tone at tt with its figures
make test     # pytest of the measurement code, then signoff run on each configuration
```

`make test` ends by printing `signoff/pending`. CI runs `.ci/run`, which installs
what is missing and calls `make test`. One chain_tone run (3 us of transient, one
ngspice thread) takes about 85 s of CPU time at tt, and the spec check of a whole
`signoff run` took about 7.5 minutes on 8 cores.

## 4 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells: bias_gm, if1_amp, ppf_rc, lo_drv, mixer_core, if2_amp, if2_term |
| `spice/` | hand-written levels: ppf_if1, ppf_if2 and the top cell wurquadmix |
| `benches/` | ngspice testbenches and their shared fixture |
| `model/` | measurement code (`measure.py`) and the bench post-processing (`post.py`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and their input cases |
| `doc/` | design review, design notes |

Netlists are written into `build/` by make and are never committed.
