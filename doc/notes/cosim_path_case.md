# d_cosim library path lowercased

The cal bench first gave the d_cosim library path through `.param cal_lib="$ROOT/..."` and
`simulation={cal_lib}`. ngspice lowercased the path on the way, so every cal run failed to load
the library in a clone whose folder name held capitals, while it passed in an all-lowercase
folder. The path is now the quoted value of `simulation=` on the .model line, whose case
ngspice keeps. A fresh clone under a mixed-case temporary folder runs the cal bench.
