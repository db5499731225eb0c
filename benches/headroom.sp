* headroom.sp   switch and input-pair overdrive at the corner
* ==============================================================================

* top-plate switch, source at vcm, gate at vdd
vdd   vdd  0 {vdd}
vcm   vcm  0 {vcm}
vtop  top  0 {vcm + 0.01}
xshort top vdd vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlong  top vdd vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58

* comparator pair, gate at vcm, source at vdd, drain at mid-supply
vmid  mid  0 {vdd/2}
xpair mid vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference switch, source at vref, gate low
vref  vref 0 {vref}
vbot  bot  0 {vref - 0.01}
xref  bot 0 vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let short_vth = @m.xshort.msky130_fd_pr__nfet_01v8[vth]
let long_vth  = @m.xlong.msky130_fd_pr__nfet_01v8[vth]
let pair_vth  = abs(@m.xpair.msky130_fd_pr__pfet_01v8_lvt[vth])
let ref_vth   = abs(@m.xref.msky130_fd_pr__pfet_01v8[vth])
let switch_vgs = v(vdd) - v(vcm)
let pair_vsg   = v(vdd) - v(vcm)
let ref_vsg    = v(vref)
print short_vth long_vth pair_vth ref_vth
let switch_short_overdrive_v = switch_vgs - short_vth
let switch_long_overdrive_v  = switch_vgs - long_vth
let pair_overdrive_v         = pair_vsg - pair_vth
let ref_overdrive_v          = ref_vsg - ref_vth
let switch_long_gds_us       = 1e6 * @m.xlong.msky130_fd_pr__nfet_01v8[gds]
print switch_short_overdrive_v switch_long_overdrive_v pair_overdrive_v ref_overdrive_v switch_long_gds_us
.endc
.end
