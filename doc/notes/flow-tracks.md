# Routing tracks in the logic's flow

The first run of the stock flow took 557 s, of which global routing took 202 s and detailed routing 315 s. Most of it was pin access, which ran once in each step (197 s and 164 s) for a design of 590 cells.

The platform's `make_tracks.tcl` gives Metal1 and Metal3 a pitch of 0.48 um and Metal2 and Metal4 a pitch of 0.42 um in both directions. The technology LEF has it the other way round: the horizontal layers Metal1, Metal3 and Metal5 have a pitch of 0.42 um and the vertical layers Metal2 and Metal4 a pitch of 0.48 um, which is also the site width. The tracks therefore miss the cells' pins. `flow/tracks.tcl` lays Metal1 to Metal5 on a 0.48 um grid in x and a 0.42 um grid in y from the origin, which lines up with the rows, and `flow/fastroute.tcl` raises the global router's layer adjustment from 0.05 to 0.3. Pin access then takes about 25 s, and the whole of `flow/run.sh` takes 4 to 5.5 minutes with two threads.

A later `make drc` with the new settings reran the flow from global routing on, but not the floorplan, where the tracks are made, so it kept the old tracks and took another seven minutes. `flow/run.sh` therefore always starts from an empty `build/flow`.
