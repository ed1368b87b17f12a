===============================================
Model against an isolation resistor of the core
===============================================

1 Failure
=========

One isolation resistor of mixer_core (i1p to i1p_iquad) was drawn 2% long in copies
of both the schematic netlist and the extracted netlist, because signoff refuses an
extracted netlist that does not match the schematic. The model bench and chain_tone
then ran on the copy at tt. The model as it stood before commit 9542df4, which built
the mixer from its transfers in the four static LO states, read the image rejection
2.3 dB high at 192 and 163 MHz and 2.7 dB high at 188 and 169 MHz. Its figures are
given in section 4.

2 Investigation
===============

The runs of this section were made with scratch decks and scripts that are not kept
in the repository. chain_tone was run on the perturbed copy with the IF1 filter
outputs, the mixer nodes and the stage-1 outputs saved, and each tone was read at
its own bin. The findings are listed below.

- The image in the passing sequence at the stage-1 outputs was -56.5 dBc in the
  chain and -59.4 dBc in the model, so the error lay in front of if2_pre. The model's
  blocks behind the stage-1 outputs, fed the chain's own stage-1 phasors, gave
  55.1 dB against the chain's 55.3 dB at the bench pair.
- With the LO running, the IF1 filter outputs read 0.527 V per volt at the pins at
  188 MHz, against 0.484 V in the static states. The stage-1 voltage is chopped back
  onto them through the isolation resistors, which no static state shows.
- A core of ideal parts (ideal sources behind 200 ohm, 500 ohm resistors with one of
  510 ohm, ideal switches, 10 pF on each mixer node, stage 1 and resistive loads)
  showed the same failure against its own transient: the static-state model read the
  image in the passing sequence 2.7 dB low at the bench pair and 1.9 dB low at the
  band edge.
- A harmonic model of that core, with the switches as conductances stepping with
  the gates and the resistor nodes eliminated in each static state, agreed with its
  transient within 0.2 dB. With 300 fF on each resistor node it read the gain 7%
  high. The charge of a resistor node is carried from one mixer node to the next at
  each switching, which no static state holds, and adding that charge brought the
  gain within 0.7%. With MOS switches without channel charge in place of the ideal
  ones, each resistor node solved over the LO period in the time domain, its
  switches following the gates, agreed with the transient within 0.05 dB of image
  and 0.3% of gain.
- On the chain, the harmonic model with eliminated resistor nodes left 2.0 dB at
  the band edge, 1.8 dB with the carried charge added, and the time-domain cells
  1.1 dB with the sidebands up to the third LO harmonic and 1.0 dB up to the fifth.
  The resistor nodes of the extracted core hold about 350 fF with both switches off.

3 Cause and fix
===============

The static LO states hold the switches still, so the model missed the two effects of
the running LO named above. Both change how much of a single resistor's error reaches
the passing sequence.

model/commutation.py now builds the stage-1 outputs of every tone of the band from
block runs of the chain with the LO running in the following way.

- The ports of the core (the four IF1 filter outputs, the eight resistor nodes and
  the four mixer nodes) are run with one switch phase on at a time, at every
  sideband of the IF2 band up to the fifth LO harmonic. The conductance and
  capacitance of each resistor node, its couplings, which phase closes it onto which
  mixer node, and the admittance of the rest of the chain follow from these runs.
- mixer_core alone, held at the chain's operating level, is run with one gate swept
  from 0 to the supply. This gives the switch conductance and the capacitance it adds
  on either side against gate voltage.
- Each resistor node is solved exactly over one LO period with the measured gate
  waveforms, and the cells and the rest of the chain are joined over the LO
  sidebands.

The blocks behind the stage-1 outputs, the LO measurement and the noise estimate
are unchanged. The runs add about 70 s of CPU time to the model bench at tt.

4 Result
========

The table below gives image rejection in dB at tt on the perturbed copy. The chain
run at 188 and 169 MHz at reltol 1e-4 and the one at 192 and 163 MHz at reltol 3e-4
are the model bench's own; chain_tone runs at reltol 3e-4. The model figures before
the fix come from the static-state model of section 1, and those after it from
``make model_isolation`` at commit d512082. The core is the extracted one.

.. list-table::
   :header-rows: 1

   * - figure
     - chain
     - model before
     - model after
   * - 188 and 169 MHz, chain_tone (reltol 3e-4)
     - 55.28
     - 57.98
     - 55.23
   * - 188 and 169 MHz, the bench's chain run (reltol 1e-4)
     - 55.21
     -
     - 55.23
   * - 192 and 163 MHz, the bench's chain run (reltol 3e-4)
     - 59.47
     - 61.81
     - 60.45
   * - image in the passing sequence at the stage-1 outputs, 188 and 169 MHz (dBc)
     - -56.51
     - -59.39
     - -56.68

The difference is 0.05 dB against chain_tone and 0.98 dB at the band edge. Part of
what is left at the band edge lies behind the stage-1 outputs. There, the model's
blocks fed the chain's own stage-1 phasors read 59.9 dB against the chain's 59.5 dB.
The same held in a scratch run at reltol 1e-4 with a 0.05 ns step (60.1 against
59.6 dB), so it is not the solver's floor, and a linear block cannot carry it.

The same change holds without the perturbation. The table below gives the model
bench on the unperturbed chain at tt, with the chain's LO as in chain_tone (qdeg = 91)
and with LO_Q lagging by 96 degrees (``--at qdeg=96``). The model before the fix is
the static-state model (commit 756ab9b at qdeg = 91, which had no chain run at the
bench pair, and commit 9542df4 at qdeg = 96), and the model after it the bench at
commit d512082.

.. list-table::
   :header-rows: 1

   * - run
     - pair (MHz)
     - chain (dB)
     - model before (dB)
     - model after (dB)
   * - qdeg = 91
     - 188 and 169
     - 71.87
     -
     - 72.03
   * - qdeg = 91
     - 192 and 163
     - 66.15
     - 64.89
     - 64.44
   * - qdeg = 96
     - 188 and 169
     - 69.14
     - 74.85
     - 68.36
   * - qdeg = 96
     - 192 and 163
     - 63.38
     - 66.24
     - 62.49

The static-state model carried an LO quadrature error to the image only through the
IF1 filter's own I/Q error, and it read the 96 degree case 5.7 dB high. The model
with the LO running follows the chain within 0.9 dB there.

The case is repeated by the command below, which builds the perturbed copy under
build/isolation and prints both runs.

.. code-block:: sh

   make model_isolation ISO_NETS=i1p,i1p_iquad ISO_FACTOR=1.02
