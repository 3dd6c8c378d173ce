* divider excerpt: a MIM on TAP without its note
xcak00 nt0 TAP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
