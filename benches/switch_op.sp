switch_op: threshold, overdrive and on-resistance of one mixer switch
* ==============================================================================
*  switch_op.sp  --  one mixer switch at its working point
* ==============================================================================

* The switch is drawn as in mixer_core, with its gate at vddlo and its source and
* drain at level, the DC level that lo_edges prints as switch_level_v.
.param vdd   = 1.8
.param level = 0.55

vgate   gate   0     {vdd}
vsource source 0     {level}
vdrain  drain  source 1m
xswitch drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op
let vth_v   = @m.xswitch.msky130_fd_pr__nfet_01v8[vth]
let vov_v   = v(gate) - v(source) - vth_v
let ron_ohm = 1m / abs(i(vdrain))
print vth_v vov_v ron_ohm
.endc

.end
