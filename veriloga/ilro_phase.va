// ilro phase model

`include "disciplines.vams"
`include "constants.vams"

module ilro_phase(CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, REF, PHASE);
    input CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, REF;
    output PHASE;
    electrical CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, REF, PHASE;
    electrical theta;

    `include "ilro_phase_table.vams"

    parameter integer corner = 0 from [0:`ILRO_LAST_CORNER];
    parameter real vth = 0.9;
    parameter real start = 0.0;

    integer code;
    real reference_omega, lock_omega, detuning, psi0, rate, starting;

    analog begin
        // read the code from its bits
        code = (V(CODE0) > vth) + 2 * (V(CODE1) > vth) + 4 * (V(CODE2) > vth)
             + 8 * (V(CODE3) > vth) + 16 * (V(CODE4) > vth) + 32 * (V(CODE5) > vth);

        // look up the corner's lock and the code's detuning
        reference_omega = `M_TWO_PI * `ILRO_REFERENCE_HZ;
        lock_omega = ilro_lock_ratio(corner) * reference_omega;
        detuning = `M_TWO_PI * (ilro_free_hz(corner, code) - (1 + ilro_centre(corner)) * `ILRO_REFERENCE_HZ);
        psi0 = ilro_psi0_deg(corner) * `M_PI / 180;

        // solve Adler's equation on the internal phase node
        // The operating point has no solution for a code that slips, so it
        // holds the phase at start from the centre's phase instead, and the
        // transient's own operating point, at time 0, does the same.
        starting = (analysis("static") || $abstime <= 0) ? 1.0 : 0.0;
        rate = detuning - lock_omega * sin(V(theta) - V(REF) - psi0);
        I(theta) <+ (ddt(V(theta)) - (1 - starting) * rate) / reference_omega
                  + starting * (V(theta) - V(REF) - psi0 - start);
        V(PHASE) <+ V(theta);
    end
endmodule
