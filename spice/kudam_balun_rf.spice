* ======================================================================
* kudam_balun_rf.spice RF transformer model with tuning caps
* ======================================================================
.subckt kudam_balun_rf RF YP YN CT VSS

* ---- windings ------------------------------------------------------
* Ideal L, K and R model the transformer, because Magic extracts no inductance.
* Series R gives Q = 10 at 2.44 GHz.
lpri   RF   pri  1.75n
rpri   pri  VSS  2.683
lsca   YP   sca  1.5n
rsca   sca  CT   2.3
lscb   CT   scb  1.5n
rscb   scb  YN   2.3
kpa    lpri lsca 0.75
kpb    lpri lscb 0.75
kab    lsca lscb 0.75

* winding end capacitance
cerf   RF   VSS  50f
ceyp   YP   VSS  50f
cecta  CT   VSS  50f
ceyn   YN   VSS  50f
cectb  CT   VSS  50f

* ---- tuning --------------------------------------------------------
xcpri  RF   VSS  sky130_fd_pr__cap_mim_m3_1 w=23.30 l=23.30
xcsec  YP   YN   sky130_fd_pr__cap_mim_m3_1 w=15.26 l=15.26

.ends kudam_balun_rf
