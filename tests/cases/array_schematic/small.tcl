# Two small arrays with a strap after every second column
set arrays(array_1x1) {1 1}
set arrays(array_2x5) {2 5}
set strap_every 2
