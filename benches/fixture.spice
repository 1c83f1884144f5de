* ----------------------------------------------------------------------------
* fixture.spice  Sources and loads around the IP
* ----------------------------------------------------------------------------
.include ../spice/kudam.spice

* tone levels
.param lo_dbm=0 rf_dbm=-30 bb_dbm=-20
.param lo_peak={sqrt(0.4*pow(10, lo_dbm/10))}
.param rf_peak={sqrt(0.4*pow(10, rf_dbm/10))}
.param bb_peak={sqrt(0.4*pow(10, bb_dbm/10))}
.param mode_level=0 range_level=0

* device under test
xdut vdd 0 rf lo bb ifp ifn mode range iref kudam
iref vdd iref 20u

* 50 ohm sources, gated by the nodes lo_gate, rf_gate and bb_gate
blo lo_open 0 v = {lo_peak} * v(lo_gate) * sin(2 * pi * 2.43e9 * time)
rlo lo_open lo 50
brf rf_open 0 v = {rf_peak} * v(rf_gate) * sin(2 * pi * 2.44e9 * time)
vrfin rf_open rf_series dc 0 ac 1
rrf rf_series rf 50
bbb bb_open 0 v = {bb_peak} * v(bb_gate) * sin(2 * pi * 10e6 * time)
rbb bb_open bb 50

* static pins through 1 kohm
rmode mode_drive mode 1k
rrange range_drive range 1k

* IF loads: 1 nF DC blocks into 50 ohm
cblockp ifp ifp_load 1n
rloadp  ifp_load 0 50
cblockn ifn ifn_load 1n
rloadn  ifn_load 0 50
