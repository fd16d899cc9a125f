`include "disciplines.vams"

module lna_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical series, ctrl, tank;
    branch (tank) coil;

    // input network, ohm, H and F
    parameter real c_sh = 50e-15 from [0:inf);
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 1e-9 from (0:inf);
    parameter real c_in = 1e-12 from (0:inf);

    // transconductance, c3 in 1/V^2, positive compresses
    parameter real gm = 0.1 from [0:inf);
    parameter real c3 = 0;

    // tank and tap
    parameter real r_t = 400 from (0:inf);
    parameter real l_t = 1e-9 from (0:inf);
    parameter real c_t = 1e-12 from (0:inf);
    parameter real c_tap = 0.5e-12 from (0:inf);

    // noise densities in V/sqrt(Hz) and A/sqrt(Hz)
    parameter real vn = 0 from [0:inf);
    parameter real in = 0 from [0:inf);

    real v_c;

    analog begin
        v_c = V(ctrl);

        // input network
        I(rfin) <+ c_sh * ddt(V(rfin));
        I(rfin, series) <+ V(rfin, series) / r_in;
        V(series, ctrl) <+ l_in * ddt(I(series, ctrl));
        I(ctrl) <+ c_in * ddt(V(ctrl));

        // r_in and r_t make no noise, because vn and in carry all of it
        I(rfin) <+ white_noise(in * in, "in");
        V(series, ctrl) <+ white_noise(vn * vn, "vn");

        // current into the tank, no reverse path
        I(tank) <+ -gm * (v_c - c3 * v_c * v_c * v_c);

        // tank, l_t on its own branch beside r_t and c_t
        I(tank) <+ V(tank) / r_t + c_t * ddt(V(tank));
        V(coil) <+ l_t * ddt(I(coil));
        I(tank, rfout) <+ c_tap * ddt(V(tank, rfout));
    end
endmodule
