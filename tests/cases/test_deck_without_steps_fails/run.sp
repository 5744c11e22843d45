* a deck with no load step
r1 a 0 1k
.end
