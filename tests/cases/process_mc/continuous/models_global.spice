* a cut-down models_global.spice with the kit's layout of statistics
.param
+ sw_mm_tox_hv = {5.800e-03*sw_tox_hv_nom} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
+ sw_mm_sky130_fd_pr__res_generic_po = 1.200e-01 ;  50 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS

.param
+ sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc = 0

*    statistics{
*       process{
*          vary sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc       dist=gauss   std=0.02*process_mc_factor
*          vary sw_nw_rs_mult            dist=lnorm   std=0.12*process_mc_factor
*          vary sw_rp1                   dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_sky130_fd_pr__res_high_po_rs           dist=gauss   std=3.5*process_mc_factor       percent=yes
*       }
*    }
