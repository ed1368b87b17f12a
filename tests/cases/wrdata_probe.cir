wrdata format probe

* ==============================================================================
*  wrdata_probe.cir  --  writes wrdata_probe.dat for the reader test
* ==============================================================================

vsource if2_p 0 sin(0 1 100meg)
rload   if2_p 0 1k

.control
set num_threads=1
tran 0.5n 5n 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
let vout = 2 * v(if2_p)
wrdata wrdata_probe.dat v(if2_p) vout i(vsource)
.endc

.end
