# Row count that is not a number
set arrays(array_8x8) {eight 8}
set strap_every 8
