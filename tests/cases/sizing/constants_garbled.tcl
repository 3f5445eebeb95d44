# Constants file cut off in the middle of a row
set constants(corners) {tt ss ff sf fs}
set constants(temps) {-40 27 125}
set constants(devices) {{nfet_01v8 0.42 0.15}}
set constants(nfet_01v8,0.42,0.15,tt,-40) {vt 0.7999 vtcc 0.7603 body 0.1830 dibl 0.05
