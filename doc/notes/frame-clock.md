# Frame bench run time

The first frame bench drove the logic's clock from an analog pulse source through an adc_bridge. Every clock
edge set an analog breakpoint, 1,300 of them in a frame, and a run at tt had not finished after 9 minutes of CPU time when it was stopped. The clock
reaches only the logic, so the benches now make it with a digital d_osc model, and analog time steps follow
only the control edges that the logic actually changes.
