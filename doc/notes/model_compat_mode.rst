=================================================
Model block runs outside signoff's ngspice set-up
=================================================

1 Failure
=========

The first model runs were started by hand, with ngspice called directly on the
same header and cell netlist that signoff writes. At tt they gave a conversion gain
of 9.10 dB at 10 MHz and a chain gain at 192 MHz of 7.35 dB, where the same runs
under ``signoff sim`` gave 9.90 and 8.34 dB and chain_tone reads 10.22 dB at 10 MHz.
The image rejection at the band-edge pair moved by less than 0.2 dB.

2 Cause and fix
===============

signoff runs every ngspice with ``SPICE_USERINIT_DIR`` pointing at a ``.spiceinit``
that sets ``ngbehavior=hsa``, the kit's HSPICE compatibility mode, and the
ngspice that the model bench starts inherits it. ngspice started by hand reads no
such file. Which device of the kit reads differently in the two modes was not
traced.

Every model figure in the documents comes from ``signoff sim`` or ``signoff run``,
so its block runs, its own chain run and the sign-off benches all use the same mode.
The one figure taken by hand, the check that the band-edge pair's rejection moves
by 0.01 dB between reltol 3e-4 and 1e-4, says so where it is given.
