* run at ff, 1.32 V, 70 C, res bcs, cap bcs, hbt bcs
.temp 70
.param vdd=1.32
.param vddh=1.95
.param vdd=1.32
.param vddh=1.95
meas tran before1_cleared find v(pd_cleared) at=241.9u
meas tran after1_cleared find v(pd_cleared) at=243.1u
meas tran before2_cleared find v(pd_cleared) at=16526.9u
meas tran after2_cleared find v(pd_cleared) at=16528.1u
meas tran before3_cleared find v(pd_cleared) at=16556.9u
meas tran after3_cleared find v(pd_cleared) at=16558.1u
meas tran before4_cleared find v(pd_cleared) at=24776.9u
meas tran after4_cleared find v(pd_cleared) at=24778.1u
meas tran before1_uncleared find v(pd_uncleared) at=241.9u
meas tran after1_uncleared find v(pd_uncleared) at=243.1u
meas tran before2_uncleared find v(pd_uncleared) at=16526.9u
meas tran after2_uncleared find v(pd_uncleared) at=16528.1u
meas tran start_cleared find v(pd_cleared) at=37.1u
meas tran start_uncleared find v(pd_uncleared) at=37.1u
meas tran check_cleared find v(pd_cleared) at=16531u
meas tran check_uncleared find v(pd_uncleared) at=16531u
meas tran shutter_start_cleared find through_cleared at=37.1u
meas tran shutter_check_cleared find through_cleared at=16531u
meas tran shutter_start_uncleared find through_uncleared at=37.1u
meas tran shutter_check_uncleared find through_uncleared at=16531u
meas tran release_pd find v(pd_cleared) at=16537.1u
meas tran next_pd find v(pd_cleared) at=24781u
meas tran shutter_release find through_cleared at=16537.1u
meas tran shutter_next find through_cleared at=24781u
meas tran cleared_cs find v(xcleared.cs) at=16554.1u
meas tran next_cs find v(xcleared.cs) at=24781u
meas tran mantissa_v find v(xcleared.cs) at=37.1u
meas tran after_clear find v(xcleared.cs) at=200u
meas tran kept find v(xuncleared.cs) at=16530u
meas tran flag_cleared find v(xcleared.cs) at=16537.9u
meas tran flag_uncleared find v(xuncleared.cs) at=16537.9u
meas tran low_uncleared find v(xuncleared.cs) at=16554.1u
