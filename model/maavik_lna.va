`include "constants.vams"
`include "disciplines.vams"

// maavik lna at 2.44 ghz: a unilateral two-port with an input-referred cubic
module maavik_lna(rfin, rfout, vss);
inout rfin, rfout, vss;
electrical rfin, rfout, vss, gate, inner;

branch (rfin, gate) noise_source;
branch (gate, inner) input_resistance;
branch (inner, vss) input_reactance;
branch (rfout, vss) output_port;
branch (rfout, vss) output_coil;

// impedances of the transistor circuit at freq, the output one with the input held in 50 ohm;
// a negative real part is kept, since a faulty circuit can show one
parameter real freq = 2.44e9 from (0:inf);
parameter real zin_re = 50;
parameter real zin_im = 0;
parameter real zout_re = 300;
parameter real zout_im = 0;

// load that a1 was measured into (the receive mixer)
parameter real zload_re = 500 from (0:inf);
parameter real zload_im = 0;

// v(rfout) = a1 v(rfin) + a3 v(rfin)^3, a3's phase taken relative to a1's
parameter real a1_mag = 10 from (0:inf);
parameter real a1_deg = 0;
parameter real a3_re = 0;
parameter real a3_im = 0;

// added noise referred to the source emf, v/sqrt(hz)
parameter real en = 0 from [0:inf);

real omega, g_out, b_out, g_load, b_load;
real a1_re, a1_im, drive_re, drive_im, c3_re, c3_im;
real x, in_phase, quadrature;

analog begin
    omega = 2 * `M_PI * freq;

    // output and load admittances
    g_out = zout_re / (zout_re * zout_re + zout_im * zout_im);
    b_out = -zout_im / (zout_re * zout_re + zout_im * zout_im);
    g_load = zload_re / (zload_re * zload_re + zload_im * zload_im);
    b_load = -zload_im / (zload_re * zload_re + zload_im * zload_im);

    // norton drive that gives a1 across the output port and the load together
    a1_re = a1_mag * cos(a1_deg * `M_PI / 180);
    a1_im = a1_mag * sin(a1_deg * `M_PI / 180);
    drive_re = a1_re * (g_out + g_load) - a1_im * (b_out + b_load);
    drive_im = a1_re * (b_out + b_load) + a1_im * (g_out + g_load);
    c3_re = a3_re / a1_mag;
    c3_im = a3_im / a1_mag;

    // input port, in series form so that a negative resistance stays stable behind the source
    V(noise_source) <+ white_noise(en * en, "input");
    V(input_resistance) <+ zin_re * I(input_resistance);
    if (zin_im < 0)
        I(input_reactance) <+ -1 / (omega * zin_im) * ddt(V(input_reactance));
    else
        V(input_reactance) <+ zin_im / omega * ddt(I(input_reactance));

    // gain and cubic term, the quadrature parts through ddt/omega, which is j at freq
    x = V(gate, vss);
    in_phase = x + c3_re * x * x * x;
    quadrature = c3_im * x * x * x;
    I(output_port) <+ -(drive_re * in_phase - drive_im * quadrature)
                      - (drive_im * ddt(in_phase) + drive_re * ddt(quadrature)) / omega;

    // output port
    I(output_port) <+ g_out * V(output_port);
    if (zout_im <= 0)
        I(output_coil) <+ b_out / omega * ddt(V(output_coil));
    else
        V(output_coil) <+ -1 / (omega * b_out) * ddt(I(output_coil));
end
endmodule
