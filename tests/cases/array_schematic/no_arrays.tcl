# Strap spacing without any array
set strap_every 8
