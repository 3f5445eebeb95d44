# Array sizes and strap spacing, read by the tiling script and the schematic generator

# Live rows and columns of each array
set arrays(array_8x8) {8 8}
set arrays(array_16x16) {16 16}

# A strap column stands at both ends and after every this many live columns
set strap_every 8
