# gyro_osc sizing
#
# Hand starting point for the default target (2.5 GHz, 2.5 mA), worked in
# doc/gyro_tank.md. The sizing tool gyrosize will regenerate this file; until
# then it is kept by hand. Lengths and widths are in um, capacitors are square
# cap_cmim plates of the given side in um, currents are in uA at trim code 4.

array set gyro {
    q_nx        1

    rf_w        1.0
    rf_l        4.0

    cc_side     25.0
    c1_side     9.0
    cx_side     18.0
    ct_side     10.0

    rhigh_w     0.5
    rhigh_l     20.0
    rb_segments 1
    ry_segments 3
    rs_segments 5
    rd_segments 12

    load_w      30.0
    load_l      1.5
    load_ng     2

    hold_w      20.0
    hold_l      10.0
    hold_ng     2

    sink_w      40.0
    sink_l      1.0
    sink_ng     8

    i_tail      360
    i_follower  180
    v_tail      0.15
    v_tank      0.25
}
