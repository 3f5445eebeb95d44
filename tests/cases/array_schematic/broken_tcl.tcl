# Unbalanced brace
set arrays(array_8x8) {8 8
set strap_every 8
