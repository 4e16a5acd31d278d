* ==============================================================================
* wl_drv.spice                               PMOS wordline driver on VPP
* ==============================================================================
*
* IN is taken from OUTB of lvl_shift, so WL follows WLSEL at VPP level. IN
* swings the whole of VPP, so XPW is off when the row is not selected.

.subckt wl_drv IN WL VPP VSS

XPW  WL IN VPP VPP sg13_lv_pmos w=2.00u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 30 fF wordline at half VPP 0.27 ns after WLSEL at ss, shifter included
XNW  WL IN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ release only, 0.5 ns fall at sf is well inside the write cycle

.ends wl_drv
