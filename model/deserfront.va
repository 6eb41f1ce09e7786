// ---------------------------------------------------------------------------
// deserfront.va    behavioural model of the receiver front end
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module deserfront(IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0, DH, GAIN, VCC, VDDL, VSS);

    inout IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0, DH, GAIN, VCC, VDDL, VSS;
    electrical IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0, DH, GAIN, VCC, VDDL, VSS;

    // scaled photocurrent, and the response's state and its derivative
    electrical signal, response, slope;

    // high-gain mode (GAIN high), fitted per corner
    parameter real zt          = 1600    from (0:inf);    // ohm, at 100 MHz into 100 ohm
    parameter real f0          = 8e9     from (0:inf);    // Hz, pole pair
    parameter real q           = 0.6     from (0:inf);
    parameter real in_rms      = 1.7e-6  from [0:inf);    // A, 1 MHz to 7 GHz
    parameter real offset0     = 0;                       // V, code 32, half cell final
    parameter real lsb         = -4.2e-3;                 // V per code, signed

    // low-gain mode (GAIN low), fitted per corner
    parameter real zt_low      = 320     from (0:inf);
    parameter real f0_low      = 8e9     from (0:inf);
    parameter real q_low       = 0.6     from (0:inf);
    parameter real in_rms_low  = 5e-6    from [0:inf);
    parameter real offset0_low = 0;
    parameter real lsb_low     = -4.2e-3;

    // ports, shared by both modes
    parameter real idark       = 0;                       // A
    parameter real vin         = 0.82    from (0:inf);    // V, dark input
    parameter real rin         = 20      from (0:inf);    // ohm
    parameter real vcm_drop    = 0.75;                    // V, VCC less output common mode
    parameter real rout        = 50      from (0:inf);    // ohm, a side

    // white over the band in which in_rms is stated
    localparam real band = 7e9 - 1e6;

    real threshold, gain, w0, quality, current_noise, offset_mid, step;
    real iin, code, half, offset, vdiff, vcm;

    analog begin
        threshold = V(VDDL, VSS) / 2;

        // mode at half the logic supply
        if (V(GAIN, VSS) > threshold) begin
            gain          = zt;
            w0            = 2 * `M_PI * f0;
            quality       = q;
            current_noise = in_rms;
            offset_mid    = offset0;
            step          = lsb;
        end else begin
            gain          = zt_low;
            w0            = 2 * `M_PI * f0_low;
            quality       = q_low;
            current_noise = in_rms_low;
            offset_mid    = offset0_low;
            step          = lsb_low;
        end

        // photocurrent into IN
        I(IN, VSS) <+ (V(IN, VSS) - vin) / rin;
        iin = (V(IN, VSS) - vin) / rin;

        // transimpedance and input noise, in volts at a 1 ohm node
        I(signal) <+ V(signal) - gain * (iin - idark);
        I(signal) <+ white_noise(gain * gain * current_noise * current_noise / band, "input");

        // two poles: w0^-2 y'' + (Q w0)^-1 y' + y = x
        I(response) <+ ddt(V(response) / w0) - V(slope);
        I(slope) <+ ddt(V(slope) / w0) + V(slope) / quality + V(response) - V(signal);

        // trim code and half cell at half the logic supply
        code = 0;
        if (V(D5, VSS) > threshold) code = code + 32;
        if (V(D4, VSS) > threshold) code = code + 16;
        if (V(D3, VSS) > threshold) code = code + 8;
        if (V(D2, VSS) > threshold) code = code + 4;
        if (V(D1, VSS) > threshold) code = code + 2;
        if (V(D0, VSS) > threshold) code = code + 1;
        half = 0;
        if (V(DH, VSS) > threshold) half = 1;

        // DH low puts the half cell on the first pass's side, half a code low
        offset = offset_mid + step * (code - 32 - (1 - half) / 2);

        // back-terminated outputs, open-circuit swing twice the loaded one
        vdiff = V(response) + offset;
        vcm = V(VCC, VSS) - vcm_drop;
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vcm - vdiff) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vcm + vdiff) / rout;
    end

endmodule
