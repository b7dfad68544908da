# Logic image lost in a path with capitals

ngspice lowers the case of a `.model` line, strings included. The logic bench wrote the absolute
path of `build/rtl/postherm_cal.vvp` into d_cosim's `sim_args`, so in a checkout under a folder
such as `UpperCase/Postherm` Icarus was asked for a file that does not exist. It printed
`Unable to open input file`, ngspice warned of mismatched port counts, and the run either ended
with no logic in it or waited forever with both threads idle. The logic bench hung on its first
cases in such a clone. The same held for the block runner's copy of `logic_cosim.sp` and for the
calibration record, which reuses the logic bench's decks.

Fix: every deck that the project's Python writes names the image by a lower-case link in its own
run folder (`postherm_cal.vvp`). Before ngspice starts, the image is looked up at the path that
ngspice will open after lowering it. Every run has a time bound and is watched as it runs, and it
is stopped and failed at once when Icarus reports an image that it cannot open. A time-out is a
failure.
