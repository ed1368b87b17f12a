bias_startup: bias_gm reference current after a supply ramp from 0 V
* ==============================================================================
*  bias_startup.sp  --  bias_gm start-up from a dead supply
* ==============================================================================

.param vdd=1.8
.param working_point=0

* ---- supply and cell ---------------------------------------------------------

vsupply  vdda  0  pwl(0 {vdd*working_point} 1m {vdd})
vground  vss   0  0

xbias vdda vss nbias ncas ngate bias_gm

* ---- if1_amp input device and cascode as load --------------------------------

xmirror   mirror_mid    nbias  vss         vss  sky130_fd_pr__nfet_01v8  L=0.5  W=225  nf=45
+ ad=33.35  as=33.35  pd=243.34  ps=243.34  nrd=0.00129  nrs=0.00129  sa=0  sb=0  sd=0
xcascode  mirror_drain  ncas   mirror_mid  vss  sky130_fd_pr__nfet_01v8  L=0.5  W=225  nf=45
+ ad=33.35  as=33.35  pd=243.34  ps=243.34  nrd=0.00129  nrs=0.00129  sa=0  sb=0  sd=0
vsense    vdda          mirror_drain  0

* ---- working point at tt -----------------------------------------------------

* The values scale with working_point, so the ramp run (0, with uic) starts every
* node at 0 V and the second run (1) starts at the .op found at tt. The start-up
* node is left out so that the deck still runs with the start-up devices removed.
.ic v(nbias)={0.731*working_point}          v(ncas)={1.241*working_point}
+   v(xbias.pgate)={0.692*working_point}    v(xbias.rsource)={0.069*working_point}
+   v(xbias.casfoot)={0.440*working_point}  v(mirror_mid)={0.437*working_point}
+   v(ngate)={1.141*working_point}

* ---- ramp run, then the run from the working point ---------------------------

* The floor is 20% of the mirror current at tt (0.817 mA).
.control
set num_threads=1

tran 2u 1.2m uic
meas tran ramp_current avg i(vsense) from=1.15m to=1.2m

alterparam working_point=1
reset
tran 2u 0.2m
meas tran working_current avg i(vsense) from=0.15m to=0.2m

let iref_ratio = tran1.ramp_current / working_current
if tran1.ramp_current < 160e-6
  let iref_ratio = 0
end
print iref_ratio
.endc

.end
