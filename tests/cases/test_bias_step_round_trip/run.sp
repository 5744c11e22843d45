* bias steps
istep0 xpa.vb0 0 pwl(0 0 1n 0 1.01n 10u)
istephigh xpa.vbhigh 0 pwl(0 0 21n 0 21.01n 10u)
.end
