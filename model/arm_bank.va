// Switched bank of one ring arm: a series R and a compressive C from each tap to vss, in each band state.

`include "constants.vams"
`include "disciplines.vams"

// value of the selected band state
`define PICK(s0, s1, s2, s3) ((state == 0) ? (s0) : (state == 1) ? (s1) : (state == 2) ? (s2) : (s3))

// Each tap is a resistor to its plate and a capacitor from the plate to vss whose charge is
// q = C0 (v - k v^3 / 3), so C(v) = C0 (1 - k v^2). A tap with no capacitance carries no current.
`define TAP(tap, plate, resistance, capacitance, compression) \
    I(tap, plate) <+ V(tap, plate) / resistance; \
    I(plate, vss) <+ ddt(capacitance * (V(plate, vss) - compression * pow(V(plate, vss), 3) / 3));

module arm_bank(tap_w1, tap_n1, tap_n1b, tap_c, tap_n2, tap_n2b, tap_w2, vss);
    inout tap_w1, tap_n1, tap_n1b, tap_c, tap_n2, tap_n2b, tap_w2, vss;
    electrical tap_w1, tap_n1, tap_n1b, tap_c, tap_n2, tap_n2b, tap_w2, vss;
    electrical plate_w1, plate_n1, plate_n1b, plate_c, plate_n2, plate_n2b, plate_w2;

    // BAND STATE
    // 0 = 155 (code 00), 1 = 145 (01), 2 = 135 narrow (10), 3 = 135 wide (11)
    (* type="instance" *) parameter integer state = 0 from [0:3];

    // SERIES RESISTANCE (ohm)
    parameter real r_w1_0 = 1 from (0:inf);
    parameter real r_w1_1 = 1 from (0:inf);
    parameter real r_w1_2 = 1 from (0:inf);
    parameter real r_w1_3 = 1 from (0:inf);
    parameter real r_n1_0 = 1 from (0:inf);
    parameter real r_n1_1 = 1 from (0:inf);
    parameter real r_n1_2 = 1 from (0:inf);
    parameter real r_n1_3 = 1 from (0:inf);
    parameter real r_n1b_0 = 1 from (0:inf);
    parameter real r_n1b_1 = 1 from (0:inf);
    parameter real r_n1b_2 = 1 from (0:inf);
    parameter real r_n1b_3 = 1 from (0:inf);
    parameter real r_c_0 = 1 from (0:inf);
    parameter real r_c_1 = 1 from (0:inf);
    parameter real r_c_2 = 1 from (0:inf);
    parameter real r_c_3 = 1 from (0:inf);
    parameter real r_n2_0 = 1 from (0:inf);
    parameter real r_n2_1 = 1 from (0:inf);
    parameter real r_n2_2 = 1 from (0:inf);
    parameter real r_n2_3 = 1 from (0:inf);
    parameter real r_n2b_0 = 1 from (0:inf);
    parameter real r_n2b_1 = 1 from (0:inf);
    parameter real r_n2b_2 = 1 from (0:inf);
    parameter real r_n2b_3 = 1 from (0:inf);
    parameter real r_w2_0 = 1 from (0:inf);
    parameter real r_w2_1 = 1 from (0:inf);
    parameter real r_w2_2 = 1 from (0:inf);
    parameter real r_w2_3 = 1 from (0:inf);

    // SMALL-SIGNAL CAPACITANCE (F)
    parameter real c_w1_0 = 0 from [0:inf);
    parameter real c_w1_1 = 0 from [0:inf);
    parameter real c_w1_2 = 0 from [0:inf);
    parameter real c_w1_3 = 0 from [0:inf);
    parameter real c_n1_0 = 0 from [0:inf);
    parameter real c_n1_1 = 0 from [0:inf);
    parameter real c_n1_2 = 0 from [0:inf);
    parameter real c_n1_3 = 0 from [0:inf);
    parameter real c_n1b_0 = 0 from [0:inf);
    parameter real c_n1b_1 = 0 from [0:inf);
    parameter real c_n1b_2 = 0 from [0:inf);
    parameter real c_n1b_3 = 0 from [0:inf);
    parameter real c_c_0 = 0 from [0:inf);
    parameter real c_c_1 = 0 from [0:inf);
    parameter real c_c_2 = 0 from [0:inf);
    parameter real c_c_3 = 0 from [0:inf);
    parameter real c_n2_0 = 0 from [0:inf);
    parameter real c_n2_1 = 0 from [0:inf);
    parameter real c_n2_2 = 0 from [0:inf);
    parameter real c_n2_3 = 0 from [0:inf);
    parameter real c_n2b_0 = 0 from [0:inf);
    parameter real c_n2b_1 = 0 from [0:inf);
    parameter real c_n2b_2 = 0 from [0:inf);
    parameter real c_n2b_3 = 0 from [0:inf);
    parameter real c_w2_0 = 0 from [0:inf);
    parameter real c_w2_1 = 0 from [0:inf);
    parameter real c_w2_2 = 0 from [0:inf);
    parameter real c_w2_3 = 0 from [0:inf);

    // COMPRESSION (1/V^2)
    parameter real k_w1_0 = 0;
    parameter real k_w1_1 = 0;
    parameter real k_w1_2 = 0;
    parameter real k_w1_3 = 0;
    parameter real k_n1_0 = 0;
    parameter real k_n1_1 = 0;
    parameter real k_n1_2 = 0;
    parameter real k_n1_3 = 0;
    parameter real k_n1b_0 = 0;
    parameter real k_n1b_1 = 0;
    parameter real k_n1b_2 = 0;
    parameter real k_n1b_3 = 0;
    parameter real k_c_0 = 0;
    parameter real k_c_1 = 0;
    parameter real k_c_2 = 0;
    parameter real k_c_3 = 0;
    parameter real k_n2_0 = 0;
    parameter real k_n2_1 = 0;
    parameter real k_n2_2 = 0;
    parameter real k_n2_3 = 0;
    parameter real k_n2b_0 = 0;
    parameter real k_n2b_1 = 0;
    parameter real k_n2b_2 = 0;
    parameter real k_n2b_3 = 0;
    parameter real k_w2_0 = 0;
    parameter real k_w2_1 = 0;
    parameter real k_w2_2 = 0;
    parameter real k_w2_3 = 0;

    real r_w1, r_n1, r_n1b, r_c, r_n2, r_n2b, r_w2;
    real c_w1, c_n1, c_n1b, c_c, c_n2, c_n2b, c_w2;
    real k_w1, k_n1, k_n1b, k_c, k_n2, k_n2b, k_w2;

    analog begin
        // SELECTED STATE
        r_w1 = `PICK(r_w1_0, r_w1_1, r_w1_2, r_w1_3);
        r_n1 = `PICK(r_n1_0, r_n1_1, r_n1_2, r_n1_3);
        r_n1b = `PICK(r_n1b_0, r_n1b_1, r_n1b_2, r_n1b_3);
        r_c = `PICK(r_c_0, r_c_1, r_c_2, r_c_3);
        r_n2 = `PICK(r_n2_0, r_n2_1, r_n2_2, r_n2_3);
        r_n2b = `PICK(r_n2b_0, r_n2b_1, r_n2b_2, r_n2b_3);
        r_w2 = `PICK(r_w2_0, r_w2_1, r_w2_2, r_w2_3);
        c_w1 = `PICK(c_w1_0, c_w1_1, c_w1_2, c_w1_3);
        c_n1 = `PICK(c_n1_0, c_n1_1, c_n1_2, c_n1_3);
        c_n1b = `PICK(c_n1b_0, c_n1b_1, c_n1b_2, c_n1b_3);
        c_c = `PICK(c_c_0, c_c_1, c_c_2, c_c_3);
        c_n2 = `PICK(c_n2_0, c_n2_1, c_n2_2, c_n2_3);
        c_n2b = `PICK(c_n2b_0, c_n2b_1, c_n2b_2, c_n2b_3);
        c_w2 = `PICK(c_w2_0, c_w2_1, c_w2_2, c_w2_3);
        k_w1 = `PICK(k_w1_0, k_w1_1, k_w1_2, k_w1_3);
        k_n1 = `PICK(k_n1_0, k_n1_1, k_n1_2, k_n1_3);
        k_n1b = `PICK(k_n1b_0, k_n1b_1, k_n1b_2, k_n1b_3);
        k_c = `PICK(k_c_0, k_c_1, k_c_2, k_c_3);
        k_n2 = `PICK(k_n2_0, k_n2_1, k_n2_2, k_n2_3);
        k_n2b = `PICK(k_n2b_0, k_n2b_1, k_n2b_2, k_n2b_3);
        k_w2 = `PICK(k_w2_0, k_w2_1, k_w2_2, k_w2_3);

        // TAPS
        `TAP(tap_w1, plate_w1, r_w1, c_w1, k_w1)
        `TAP(tap_n1, plate_n1, r_n1, c_n1, k_n1)
        `TAP(tap_n1b, plate_n1b, r_n1b, c_n1b, k_n1b)
        `TAP(tap_c, plate_c, r_c, c_c, k_c)
        `TAP(tap_n2, plate_n2, r_n2, c_n2, k_n2)
        `TAP(tap_n2b, plate_n2b, r_n2b, c_n2b, k_n2b)
        `TAP(tap_w2, plate_w2, r_w2, c_w2, k_w2)
    end
endmodule
