# ============================================================================
# kudam_ifbuf.tcl  Layout of the class-AB IF buffer
# ============================================================================
source [file join [file dirname [info script]] kudam_draw.tcl]

set cell kudam_ifbuf
kd::read_schematic spice/$cell.spice $cell

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Side P sits above the channel and side N below it, device for device. The
# boost nodes KP and KN lie beside VDD, away from the NMOS gates, which follow
# X's steps in transmit.
kd::floorplan {
    {row     P down}
    {channel main {
        {0.4 DP} {0.4 GNP} {0.4 GPP} {0.4 XP} {0.4 IFP} {0.4 JP} {0.4 KP}
        {1.0 VDD} {1.0 VSS} {0.4 IBP} {0.4 CG} {0.4 DIODE}
        {0.4 SETTLE}
        {0.4 KN} {0.4 JN} {0.4 IFN} {0.4 XN} {0.4 GPN} {0.4 GNN} {0.4 DN}
    }}
    {row     N up}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
#  name   generator             parameters                  row  x
set devices {
    {xcpp  cap_mim_m3_1          {w 44.5 l 44.5}               P  0}
    {xcnp  cap_mim_m3_1          {w 31.5 l 31.5}               P  >3}
    {xrbp  res_high_po_0p35      {l 17}                        P  >3}
    {xrfp  res_high_po_0p35      {l 39 segments 2}             P  >2.5}
    {xmnp  nfet_01v8             {w 6.4 l 0.15 nf 5}           P  >2.5}
    {xmpp  pfet_01v8             {w 7 l 0.18 nf 21}            P  >2.5}
    {xmsp  pfet_01v8             {w 5 l 0.15 nf 8}             P  >2.5}
    {xmup  pfet_01v8             {w 0.42 l 0.18 nf 1}          P  >2.5}
    {xmip  nfet_01v8             {w 6 l 0.15 nf 1}             P  >2.5}
    {xmbp  nfet_01v8             {w 0.42 l 0.5 nf 1}           P  >2.5}
    {xmjp  nfet_01v8             {w 4.2 l 0.5 nf 1}            P  >2.5}
    {xrjp  res_high_po_0p35      {l 100 segments 4}            P  >2.5}
    {xmd   pfet_01v8             {w 7 l 0.18 nf 1}             P  >2.5}
    {xckp  cap_mim_m3_1          {w 7 l 7}                     P  >3}
    {xcjp  cap_mim_m3_1          {w 12.3 l 12.3}               P  >3}
    {xmhp  nfet_01v8             {w 1 l 0.15 nf 1}             P  >2.5}
    {xmcp  nfet_01v8             {w 5 l 0.15 nf 16}            P  >2.5}
    {xrsp  res_high_po_0p35      {l 4.5}                       P  >2.5}
    {xmdp  nfet_01v8             {w 4 l 0.15 nf 2}             P  >2.5}
    {xmgp  nfet_01v8             {w 4 l 0.15 nf 8}             P  >2.5}

    {xcpn  cap_mim_m3_1          {w 44.5 l 44.5}               N  0}
    {xcnn  cap_mim_m3_1          {w 31.5 l 31.5}               N  >3}
    {xrbn  res_high_po_0p35      {l 17}                        N  >3}
    {xrfn  res_high_po_0p35      {l 39 segments 2}             N  >2.5}
    {xmnn  nfet_01v8             {w 6.4 l 0.15 nf 5}           N  >2.5}
    {xmpn  pfet_01v8             {w 7 l 0.18 nf 21}            N  >2.5}
    {xmsn  pfet_01v8             {w 5 l 0.15 nf 8}             N  >2.5}
    {xmun  pfet_01v8             {w 0.42 l 0.18 nf 1}          N  >2.5}
    {xmin  nfet_01v8             {w 6 l 0.15 nf 1}             N  >2.5}
    {xmbn  nfet_01v8             {w 0.42 l 0.5 nf 1}           N  >2.5}
    {xmjn  nfet_01v8             {w 4.2 l 0.5 nf 1}            N  >2.5}
    {xrjn  res_high_po_0p35      {l 100 segments 4}            N  >2.5}
    {xcd   cap_mim_m3_1          {w 22 l 22}                   N  >3}
    {xrcg  res_high_po_0p35      {l 47 segments 3}             N  >2.5}
    {xmrg  nfet_01v8             {w 2 l 0.15 nf 1}             N  >2.5}
    {xccg  cap_mim_m3_1          {w 17.3 l 17.3}               N  >3}
    {xckn  cap_mim_m3_1          {w 7 l 7}                     N  >3}
    {xcjn  cap_mim_m3_1          {w 12.3 l 12.3}               N  >3}
    {xmhn  nfet_01v8             {w 1 l 0.15 nf 1}             N  >2.5}
    {xmcn  nfet_01v8             {w 5 l 0.15 nf 16}            N  >2.5}
    {xrsn  res_high_po_0p35      {l 4.5}                       N  >2.5}
    {xmdn  nfet_01v8             {w 4 l 0.15 nf 2}             N  >2.5}
    {xmgn  nfet_01v8             {w 4 l 0.15 nf 8}             N  >2.5}
}
kd::add_devices $devices

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
kd::build $cell
