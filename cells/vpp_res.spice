* ==============================================================================
* vpp_res.spice                         200 pF reservoir on the boosted rail
* ==============================================================================

.subckt vpp_res VPP VSS

* 25 units of 8.0 pF, top plate on VPP
XC01 VPP VSS cap_cmim w=73.03u l=73.03u $ 5333 um2, 8.0 pF at 1.5 fF/um2
XC02 VPP VSS cap_cmim w=73.03u l=73.03u
XC03 VPP VSS cap_cmim w=73.03u l=73.03u
XC04 VPP VSS cap_cmim w=73.03u l=73.03u
XC05 VPP VSS cap_cmim w=73.03u l=73.03u
XC06 VPP VSS cap_cmim w=73.03u l=73.03u
XC07 VPP VSS cap_cmim w=73.03u l=73.03u
XC08 VPP VSS cap_cmim w=73.03u l=73.03u
XC09 VPP VSS cap_cmim w=73.03u l=73.03u
XC10 VPP VSS cap_cmim w=73.03u l=73.03u
XC11 VPP VSS cap_cmim w=73.03u l=73.03u
XC12 VPP VSS cap_cmim w=73.03u l=73.03u
XC13 VPP VSS cap_cmim w=73.03u l=73.03u
XC14 VPP VSS cap_cmim w=73.03u l=73.03u
XC15 VPP VSS cap_cmim w=73.03u l=73.03u
XC16 VPP VSS cap_cmim w=73.03u l=73.03u
XC17 VPP VSS cap_cmim w=73.03u l=73.03u
XC18 VPP VSS cap_cmim w=73.03u l=73.03u
XC19 VPP VSS cap_cmim w=73.03u l=73.03u
XC20 VPP VSS cap_cmim w=73.03u l=73.03u
XC21 VPP VSS cap_cmim w=73.03u l=73.03u
XC22 VPP VSS cap_cmim w=73.03u l=73.03u
XC23 VPP VSS cap_cmim w=73.03u l=73.03u
XC24 VPP VSS cap_cmim w=73.03u l=73.03u
XC25 VPP VSS cap_cmim w=73.03u l=73.03u

CwVPP VPP VSS 50f $ rail across the array

.ends vpp_res
