# Magic device generator defaults for the nfet with wmin but no lmin
proc sky130::sky130_fd_pr__nfet_01v8_defaults {} {
    return {w 0.420 l 0.150 m 1 nf 1 wmin 0.42}
}
