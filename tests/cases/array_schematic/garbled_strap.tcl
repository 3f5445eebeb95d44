# Strap spacing that is not a number
set arrays(array_8x8) {8 8}
set strap_every eight
