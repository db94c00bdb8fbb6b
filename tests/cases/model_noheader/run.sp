* a deck with no corner header before its cells
V1 a 0 1
.end
