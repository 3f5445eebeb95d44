# Start sizes of the bitcell in um, before any sizing run
set param(pd_w) 0.84
set param(pd_l) 0.15
set param(pu_w) 0.42
set param(pu_l) 0.15
set param(ax_w) 0.42
set param(ax_l) 0.15
