molsnap storage droop: pixel_tile holding two dark and two bright mantissas for 1 ms

.include benches/droop.inc

.end
