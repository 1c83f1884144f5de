* ----------------------------------------------------------------------------
* kudam.spice  Top cell of the bidirectional mixer
* ----------------------------------------------------------------------------
.include kudam_balun_rf.spice
.include kudam_balun_lo.spice
.include kudam_core.spice
.include kudam_ifbuf.spice
.include kudam_bbbalun.spice
.include kudam_bias.spice

.subckt kudam VDD VSS RF LO BB IFP IFN MODE RANGE IREF
xbrf  RF YP YN CT VSS                                    kudam_balun_rf
xblo  LO LOP LON VSS                                     kudam_balun_lo
xcore VDD VSS YP YN XP XN LOP LON BBP BBN IGP IBL ITX TX RANGE SETTLE SETTLE_B IHOLDP IHOLDN kudam_core
xifb  VDD VSS XP XN IFP IFN IBP BUFFER_SETTLE DIODE                    kudam_ifbuf
xbbb  VDD VSS BB BBP BBN IBT ITAIL IPRECHARGE PRECHARGE_B kudam_bbbalun
xbias VDD VSS IREF MODE CT IGP IBL ITX IBP IBT ITAIL TX IPRECHARGE IHOLDP IHOLDN PRECHARGE_B SETTLE SETTLE_B BUFFER_SETTLE DIODE kudam_bias
.ends kudam
