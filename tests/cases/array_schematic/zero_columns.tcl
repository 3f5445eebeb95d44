# Column count below 1
set arrays(array_8x8) {8 0}
set strap_every 8
