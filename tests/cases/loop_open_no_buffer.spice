* a gain stage whose buffer is not in unity gain, so it has no loop to open
.subckt gain inp out fb vref vrefbuf vbn vbp vdda vss
XAMP inp tap out vbn vbp vdda vss opamp
XBUF vrefq half vrefbuf vbn vbp vdda vss opamp
XR5 tap vrefbuf vss sky130_fd_pr__res_high_po W=1 L=15
.ends gain
