* ifbuf_gain: IF buffer gain from X into the 50 ohm loads at 10 MHz
* ----------------------------------------------------------------------------
* X is driven differentially through 300 ohm, about pair a's 1/gm in the
* high-gain range, around its receive level. IBP sinks the 50 uA that the bias
* network gives in receive.
* ----------------------------------------------------------------------------
.param x_level=0.8 x_source=300

vsupply vdd 0 {vdd}
xbuf vdd 0 xp xn ifp ifn ibp 0 0 kudam_ifbuf
ibias ibp 0 50u

* differential source at X
vxp xp_open 0 dc {x_level} ac 0.5
vxn xn_open 0 dc {x_level} ac 0.5 180
rxp xp_open xp {x_source}
rxn xn_open xn {x_source}

* IF loads: 1 nF DC blocks into 50 ohm
cblockp ifp ifp_load 1n
rloadp  ifp_load 0 50
cblockn ifn ifn_load 1n
rloadn  ifn_load 0 50

.control
save v(ifp_load) v(ifn_load) v(xp) v(xn)
ac dec 20 1meg 100meg
let buffer = db((v(ifp_load) - v(ifn_load)) / (v(xp) - v(xn)))
meas ac gain_db find buffer at=10e6
.endc
.end
