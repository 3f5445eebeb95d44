# Live cells of the tiled demonstration block, read by its layout and schematic scripts
set demo(rows) 2
set demo(columns) 2
