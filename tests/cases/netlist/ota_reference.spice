* ota_reference.spice  topology of the ota for development; xschem/ota.sch becomes the source
.subckt ota vdd vss ibias inp inn out
* input pair and tail; MN1 (inp) drives the mirror side, MN2 (inn) the output side
XMN1  f1   inp  t    vss sky130_fd_pr__nfet_01v8 W={ota_in_w}    L={ota_in_l}    nf={ota_in_nf}
XMN2  f2   inn  t    vss sky130_fd_pr__nfet_01v8 W={ota_in_w}    L={ota_in_l}    nf={ota_in_nf}
XMN0  t    ibias vss vss sky130_fd_pr__nfet_01v8 W={ota_tail_w}  L={ota_tail_l}  nf={ota_tail_nf}
* folding sources and PMOS cascodes
XMP1  f1   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W={ota_psrc_w}  L={ota_psrc_l}  nf={ota_psrc_nf}
XMP2  f2   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W={ota_psrc_w}  L={ota_psrc_l}  nf={ota_psrc_nf}
XMP3  x1   vbpc f1   vdd sky130_fd_pr__pfet_01v8 W={ota_pcas_w}  L={ota_pcas_l}  nf={ota_pcas_nf}
XMP4  out  vbpc f2   vdd sky130_fd_pr__pfet_01v8 W={ota_pcas_w}  L={ota_pcas_l}  nf={ota_pcas_nf}
* NMOS cascodes over the wide-swing mirror (gates of MN5 and MN6 at x1)
XMN3  x1   vbnc y1   vss sky130_fd_pr__nfet_01v8 W={ota_ncas_w}  L={ota_ncas_l}  nf={ota_ncas_nf}
XMN4  out  vbnc y2   vss sky130_fd_pr__nfet_01v8 W={ota_ncas_w}  L={ota_ncas_l}  nf={ota_ncas_nf}
XMN5  y1   x1   vss  vss sky130_fd_pr__nfet_01v8 W={ota_nmir_w}  L={ota_nmir_l}  nf={ota_nmir_nf}
XMN6  y2   x1   vss  vss sky130_fd_pr__nfet_01v8 W={ota_nmir_w}  L={ota_nmir_l}  nf={ota_nmir_nf}
* bias from ibias (1 uA into the pin)
XMNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W={ota_nref_w}  L={ota_nref_l}  nf={ota_nref_nf}
XMNB1 vbp  ibias vss vss sky130_fd_pr__nfet_01v8 W={ota_nbias_w} L={ota_nbias_l} nf={ota_nbias_nf}
XMPB0 vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W={ota_pref_w}  L={ota_pref_l}  nf={ota_pref_nf}
XMNB2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 W={ota_nbias_w} L={ota_nbias_l} nf={ota_nbias_nf}
XMPB1 vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8 W={ota_pcasb_w} L={ota_pcasb_l} nf={ota_pcasb_nf}
XMPB2 vbnc vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W={ota_pbias_w} L={ota_pbias_l} nf={ota_pbias_nf}
XMNB3 vbnc vbnc vss  vss sky130_fd_pr__nfet_01v8 W={ota_ncasb_w} L={ota_ncasb_l} nf={ota_ncasb_nf}
.ends ota
