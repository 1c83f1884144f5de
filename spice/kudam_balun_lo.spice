* ======================================================================
* kudam_balun_lo.spice LO transformer model with tuning caps
* ======================================================================
.subckt kudam_balun_lo LO LOP LON VSS

* ---- windings ------------------------------------------------------
* Ideal L, K and R model the transformer, because Magic extracts no inductance.
* Series R gives Q = 10 at 2.44 GHz.
lpri   LO   pri  3n
rpri   pri  VSS  4.599
lsca   LOP  sca  5n
rsca   sca  VSS  7.665
lscb   VSS  scb  5n
rscb   scb  LON  7.665
kpa    lpri lsca 0.75
kpb    lpri lscb 0.75
kab    lsca lscb 0.75

* winding end capacitance
celo   LO   VSS  50f
celop  LOP  VSS  50f
celon  LON  VSS  50f

* ---- tuning --------------------------------------------------------
xcsec  LOP  LON  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends kudam_balun_lo
