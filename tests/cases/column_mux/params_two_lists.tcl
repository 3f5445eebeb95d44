# two arrays that each set a temperature list
set mux(temp) {-40 125}
set param(temp) {-40 27 125}
