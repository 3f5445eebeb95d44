* no operating point: the current of b1 changes sign at 0.5 V, and either sign drives n across it
v1 in 0 1
r1 in n 1k
b1 n 0 i = v(n) > 0.5 ? 1m : -1m
.control
op
echo figure = $&v(n)
.endc
