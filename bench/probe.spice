* ----------------------------------------------------------------------
* probe.spice
* Copy of an nfet that follows another device's nets
* ----------------------------------------------------------------------

.subckt headroom_probe D G S size_w=1 size_l=1 size_nf=1
*.PININFO D:I G:I S:I
bdrain   drain   0  v = v(D)
bgate    gate    0  v = v(G)
bsource  source  0  v = v(S)
xdevice  drain gate source 0 sky130_fd_pr__nfet_01v8 w={size_w} l={size_l} nf={size_nf}
.ends headroom_probe
