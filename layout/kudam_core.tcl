# ============================================================================
# kudam_core.tcl  Layout of the switching quad and shared pair
# ============================================================================
source [file join [file dirname [info script]] kudam_draw.tcl]

set cell kudam_core
kd::read_schematic spice/$cell.spice $cell

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The quad and its LO networks sit above channel A, gp on the left and gn on
# the right. The pair and the X switches hang below it, the bias, mode and
# transmit devices face channel B, and the baseband capacitors sit last.
kd::floorplan {
    {row     quad down}
    {channel A {
        {0.4 LOP LON} {0.4 shp} {0.4 shn} {0.4 shg} {0.6 gp gn} {0.4 vgp} {1.0 VDD}
        {1.0} {0.4 XP} {1.0} {0.4 XN} {1.0} {0.4 wxp wxn} {0.4 wpm wnm} {0.4 SETTLE} {0.4 SETTLE_B}
        {1.0 VSS} {0.4 gap} {0.4 mt} {0.4 gan} {0.4 gbp} {0.4 mb} {0.4 gbn}
    }}
    {row     pair up}
    {row     bias down}
    {channel B {
        {1.0 VDD} {0.4 MODE} {0.4 RANGE} {0.4 rb} {0.4 IGP} {0.4 igt}
        {0.4 vgp} {0.4 sr} {0.4 sr1} {0.4 rpx} {0.4 igx} {0.4 shr} {0.4 shs} {0.4 shg} {0.4 IBL} {0.4 gbx} {0.4 gtb}
        {0.4 mb} {0.4 mt} {0.4 rt} {0.4 gbp} {0.4 ITX} {0.4 gbn} {1.0 VSS}
        {0.4 gap} {0.4 gan} {0.4 tbp} {0.4 tbn} {0.4 ofp} {0.4 ofn}
        {0.4 gtp} {0.4 gtn} {0.4 BBP} {0.4 BBN} {0.4 mbp} {0.4 mbn} {0.4 itb} {0.4 iblo}
        {0.4 SETTLE} {0.4 hold_n} {0.4 settle_d} {0.4 hold_d} {0.4 wtp wtn} {0.4 hdp hdn} {0.4 IHOLDP IHOLDN}
    }}
    {row     input up}
}

# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
# Quad: four units of six fingers a device in a common-centroid row. The
# pattern is symmetric about its centre with q1 and q3 (q2 and q4) swapped.
# Y lines run at the top and bottom of the body and X lines between them.
# Each gate has one line above and one below the row, gp inside and gn
# outside on both sides, so each gate line sees both Y lines alike.
set quad_pattern {
    dummy xq1 xq2 xq3 xq4 xq4 xq3 xq2 xq1 xq3 xq4 xq1 xq2 xq2 xq1 xq4 xq3 dummy
}
set kd::narrow {XP XN}
set kd::inner  {XP XN}

# Spines from the rows outwards: each pair gate between its twin and a quiet
# line, so that side P and side N see alike neighbours.
set kd::spines {VDD gap gan VSS gbp gbn mb mt}
kd::add_array quad pfet_01v8 {w 5 l 0.18 nf 6} quad 0 $quad_pattern \
    {YP XP XN YN} {gp gn} {gp gn} VDD

# Pair a and pair b: each device's units alternate with its mirror image's.
# XP runs at the top of the body and XN at the bottom, and the gate lines are
# mirrored with them, so XP meets gap (gbp) as XN meets gan (gbn).
set pair_a_pattern [concat dummy [lrepeat 3 xap xan xan xap] dummy]
set pair_b_pattern [concat dummy xbp/3 [lrepeat 5 xbn xbp] xbn/3 dummy]
kd::add_array pair_b nfet_01v8 {w 2 l 1 nf 8}      pair 0   $pair_b_pattern {XP VSS XN} {gbp} {gbn} VSS
kd::add_devices {
    {xshs     nfet_01v8          {w 5 l 0.15 nf 8}          pair   >3}
}
kd::add_array pair_a nfet_01v8 {w 2 l 0.5 nf 4}    pair >3  $pair_a_pattern {XP VSS XN} {gap} {gan} VSS

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
#  name     generator          parameters                row    x
set devices {
    {xclop    cap_mim_m3_1       {w 15.66 l 15.66}          quad   <3}
    {xcshp    cap_mim_m3_1       {w 17.17 l 17.17}          quad   <3}
    {xrgp     res_high_po_0p35   {l 7.9}                    quad   <3}
    {xrshp    res_high_po_0p35   {l 100 segments 8}         quad   <3}
    {xclon    cap_mim_m3_1       {w 15.66 l 15.66}          quad   >3}
    {xcshn    cap_mim_m3_1       {w 17.17 l 17.17}          quad   >3}
    {xrgn     res_high_po_0p35   {l 7.9}                    quad   >3}
    {xrshn    res_high_po_0p35   {l 100 segments 8}         quad   >3}

    {xtgpp    pfet_01v8          {w 5.33 l 0.15 nf 12}      pair   <3}
    {xtgpn    nfet_01v8          {w 6 l 0.15 nf 8}          pair   <2.5}
    {xwpx     pfet_01v8          {w 4 l 0.15 nf 1}          pair   <2.5}
    {xwpv     pfet_01v8          {w 2 l 0.15 nf 1}          pair   <2.5}
    {xwps     pfet_01v8          {w 4 l 0.15 nf 1}          pair   <2.5}
    {xwpvs    pfet_01v8          {w 8 l 0.15 nf 2}          pair   <2.5}
    {xcwxp    cap_mim_m3_1       {w 10 l 10}                pair   <3}
    {xtgnp    pfet_01v8          {w 5.33 l 0.15 nf 12}      pair   >3}
    {xtgnn    nfet_01v8          {w 6 l 0.15 nf 8}          pair   >2.5}
    {xwnx     pfet_01v8          {w 4 l 0.15 nf 1}          pair   >2.5}
    {xwnv     pfet_01v8          {w 2 l 0.15 nf 1}          pair   >2.5}
    {xwns     pfet_01v8          {w 4 l 0.15 nf 1}          pair   >2.5}
    {xwnvs    pfet_01v8          {w 8 l 0.15 nf 2}          pair   >2.5}
    {xcwxn    cap_mim_m3_1       {w 10 l 10}                pair   >3}

    {xcbbp    cap_mim_m3_1       {w 49.85 l 49.85}          bias   -120}
    {xinvmn   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >3}
    {xinvmp   pfet_01v8          {w 4 l 0.15 nf 2}          bias   >2.5}
    {xbufmn   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xbufmp   pfet_01v8          {w 4 l 0.15 nf 2}          bias   >2.5}
    {xcmtd    cap_mim_m3_1       {w 15.66 l 15.66}          bias   >3}
    {xcmts    cap_mim_m3_1       {w 15.66 l 15.66}          bias   >3}
    {xcmbd    cap_mim_m3_1       {w 22 l 22}                bias   >3}
    {xcmbs    cap_mim_m3_1       {w 22 l 22}                bias   >3}
    {xsdp     pfet_01v8          {w 2 l 0.15 nf 1}          bias   >3}
    {xrshg    res_high_po_0p35   {l 19.3 segments 2}        bias   >2.5}
    {xsdn     nfet_01v8          {w 1 l 0.15 nf 1}          bias   >2.5}
    {xcshg    cap_mim_m3_1       {w 22 l 22}                bias   >3}
    {xsgn     nfet_01v8          {w 2 l 0.15 nf 1}          bias   >3}
    {xsgp     pfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xcsgd    cap_mim_m3_1       {w 10 l 10}                bias   >3}
    {xcsgs    cap_mim_m3_1       {w 10 l 10}                bias   >3}
    {xinvrn   nfet_01v8          {w 1 l 0.15 nf 1}          bias   >3}
    {xinvrp   pfet_01v8          {w 2 l 0.15 nf 1}          bias   >2.5}
    {xbufrn   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xbufrp   pfet_01v8          {w 4 l 0.15 nf 2}          bias   >2.5}
    {xcrtd    cap_mim_m3_1       {w 15.66 l 15.66}          bias   >3}
    {xcrts    cap_mim_m3_1       {w 15.66 l 15.66}          bias   >3}
    {xigd     pfet_01v8          {w 5 l 0.5 nf 4}           bias   >2.5}
    {xigm     pfet_01v8          {w 5 l 0.5 nf 4}           bias   >2.5}
    {xignd    nfet_01v8          {w 4 l 0.5 nf 2}           bias   >2.5}
    {xigns    nfet_01v8          {w 4 l 0.5 nf 2}           bias   >2.5}
    {xrtop    res_high_po_0p35   {l 2}                      bias   >2.5}
    {xrtop2   res_high_po_0p35   {l 3}                      bias   >2.5}
    {xtopsh   pfet_01v8          {w 6 l 0.15 nf 2}          bias   >2.5}
    {xrep     pfet_01v8          {w 5 l 0.18 nf 2}          bias   >2.5}
    {xrepx    pfet_01v8          {w 5 l 0.18 nf 2}          bias   >2.5}
    {xrepsw   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xignx    nfet_01v8          {w 4 l 2 nf 1}             bias   >2.5}
    {xignxs   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xitb     pfet_01v8          {w 5 l 0.5 nf 8}           bias   >2.5}
    {xitbs    pfet_01v8          {w 4 l 0.15 nf 4}          bias   >2.5}
    {xiblo1   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xiblo2   nfet_01v8          {w 4 l 0.15 nf 1}          bias   >2.5}
    {xbl      nfet_01v8          {w 2 l 1 nf 4}             bias   >2.5}
    {xtxa     nfet_01v8          {w 2 l 0.5 nf 1}           bias   >2.5}
    {xsmp     nfet_01v8          {w 5 l 0.15 nf 4}          bias   >2.5}
    {xhmp     nfet_01v8          {w 2 l 0.15 nf 1}          bias   >2.5}
    {xhmn     nfet_01v8          {w 2 l 0.15 nf 1}          bias   >2.5}
    {xsmn     nfet_01v8          {w 5 l 0.15 nf 4}          bias   >2.5}
    {xrbp     res_high_po_0p35   {l 7.44}                   bias   >2.5}
    {xrbn     res_high_po_0p35   {l 7.44}                   bias   >2.5}
    {xcbbn    cap_mim_m3_1       {w 49.85 l 49.85}          bias   >3}

    {xrtp     res_high_po_0p35   {l 37.8}                   input  -120}
    {xrmp     res_high_po_0p35   {l 94 segments 2}          input  >2.5}
    {xtapn    nfet_01v8          {w 4 l 0.15 nf 1}          input  >2.5}
    {xtapp    pfet_01v8          {w 8 l 0.15 nf 2}          input  >2.5}
    {xwtpg    pfet_01v8          {w 2 l 0.15 nf 1}          input  >2.5}
    {xwtpv    pfet_01v8          {w 2 l 0.15 nf 1}          input  >2.5}
    {xcwtp    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xhsp     pfet_01v8          {w 8 l 0.15 nf 2}          input  >2.5}
    {xhdp     nfet_01v8          {w 2 l 0.5 nf 1}           input  >2.5}
    {xhgp     nfet_01v8          {w 8 l 0.15 nf 4}          input  >2.5}
    {xhup     nfet_01v8          {w 4 l 0.15 nf 1}          input  >2.5}
    {xhin     nfet_01v8          {w 2 l 0.15 nf 1}          input  >2.5}
    {xhip     pfet_01v8          {w 4 l 0.15 nf 1}          input  >2.5}
    {xhbn     nfet_01v8          {w 4 l 0.15 nf 2}          input  >2.5}
    {xhbp     pfet_01v8          {w 4 l 0.15 nf 2}          input  >2.5}
    {xhcn     nfet_01v8          {w 4 l 0.15 nf 1}          input  >2.5}
    {xhcp     pfet_01v8          {w 4 l 0.15 nf 2}          input  >2.5}
    {xcsdd    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xcsds    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xchdd    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xchds    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xcbp1    cap_mim_m3_1       {w 70.5 l 70.5}            input  >3}
    {xcbp2    cap_mim_m3_1       {w 41.7 l 41.7}            input  >3}
    {xcbn2    cap_mim_m3_1       {w 41.7 l 41.7}            input  >3}
    {xcbn1    cap_mim_m3_1       {w 70.5 l 70.5}            input  >3}
    {xhun     nfet_01v8          {w 4 l 0.15 nf 1}          input  >3}
    {xhgn     nfet_01v8          {w 8 l 0.15 nf 4}          input  >2.5}
    {xhdn     nfet_01v8          {w 2 l 0.5 nf 1}           input  >2.5}
    {xhsn     pfet_01v8          {w 8 l 0.15 nf 2}          input  >2.5}
    {xcwtn    cap_mim_m3_1       {w 7 l 7}                  input  >3}
    {xwtnv    pfet_01v8          {w 2 l 0.15 nf 1}          input  >3}
    {xwtng    pfet_01v8          {w 2 l 0.15 nf 1}          input  >2.5}
    {xtanp    pfet_01v8          {w 8 l 0.15 nf 2}          input  >2.5}
    {xtann    nfet_01v8          {w 4 l 0.15 nf 1}          input  >2.5}
    {xrmn     res_high_po_0p35   {l 94 segments 2}          input  >2.5}
    {xrtn     res_high_po_0p35   {l 37.8}                   input  >2.5}
}
kd::add_devices $devices

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# X leaves the quad at mirrored points, the gates at the ends of the quad, gp
# on the left and gn on the right. The pair's lines drop to channel A along
# the rows.
kd::build $cell {
    kd::route_array quad {XP -10 XP 10 XN -12 XN 12} {left gp right gn}

    set stubs {}
    foreach offset {-40 0 40} {
        set x [expr {[dict get $kd::devices pair_b x] + $offset}]
        lappend stubs XP $x VSS [expr {$x + 2}] XN [expr {$x + 4}]
    }
    kd::route_array pair_b $stubs {left gbp right gbn}

    set stubs {}
    foreach offset {-15 15} {
        set x [expr {[dict get $kd::devices pair_a x] + $offset}]
        lappend stubs XP $x VSS [expr {$x + 2}] XN [expr {$x + 4}]
    }
    kd::route_array pair_a $stubs {left gap right gan}

    # Y ports on the quad's own lines
    set quad [dict get $kd::devices quad]
    set left [lindex [dict get $quad line_x] 0]
    foreach net {YP YN} {
        dict set kd::lines $net [list [expr {$left + 0.3}] [dict get $quad body_y $net]]
    }
}
