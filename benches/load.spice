* MIM bench load
* Size the square from the corner's MIM density, so the load equals its nominal value at every corner.
.subckt mim_load top bottom cval=1e-12
.param side = {sqrt(cval/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
xc top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends mim_load
