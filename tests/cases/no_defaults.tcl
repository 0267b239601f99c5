# Magic device generator text with no defaults procedure for the nfet
proc sky130::sky130_fd_pr__pfet_01v8_defaults {} {
    return {w 0.420 l 0.150 m 1 nf 1 lmin 0.15 wmin 0.42}
}
