`include "constants.vams"
`include "disciplines.vams"

module vmsece(store, pout, pnet, gnd);
    inout store, gnd;
    output pout, pnet;
    electrical store, pout, pnet, gnd;

    // OPERATING POINT
    parameter real voc = 1.0 from [0:inf);           // beam open-circuit amplitude (V)
    parameter real fp = 250 from (0:inf);            // beam frequency (Hz)
    parameter real vchip = 3.0 from [0:inf);         // supply of the quiescent draw (V)

    // BENCH CONSTANTS
    parameter real cp = 18n from (0:inf);            // beam capacitance (F)
    parameter real lx = 2.2m from (0:inf);           // inductor (H)

    // FITTED PARAMETERS
    parameter real vdrop = 0.0 from (-inf:inf);      // NVC drop: |V_P| over VSTORE as VM conduction ends (V)
    parameter real vres = 0.0 from (-inf:inf);       // residual on Cp after an extraction (V)
    parameter real eta = 1.0 from [0:1];             // extraction transfer efficiency
    parameter real tdet = 0.0 from [0:inf);          // detector timing error (s)
    parameter real iq = 0.0 from [0:inf);            // quiescent VCHIP current (A)

    real vs, w, vpk, vclamp, dvdet, vext, evm, esece, p;

    analog begin
        vs = max(V(store, gnd), 1m);
        w = `M_TWO_PI * fp;

        // half cycle: the beam swings Cp by 2 Voc from the residual
        vpk = 2 * voc - vres;

        // voltage mode once the swing reaches VSTORE plus the NVC drop
        vclamp = vs + vdrop;
        if (vpk > vclamp) begin
            evm = vs * cp * (vpk - vclamp);
            vext = vclamp;
        end else begin
            evm = 0;
            vext = vpk;
        end

        // late trigger: the beam has turned back by Voc (1 - cos(w tdet))
        dvdet = voc * (1 - cos(w * tdet));
        vext = max(vext - dvdet, 0);

        // SECE extraction of what is left on Cp
        esece = eta * 0.5 * cp * vext * vext;

        // two half cycles a period
        p = 2 * fp * (evm + esece);

        I(gnd, store) <+ p / vs;
        V(pout, gnd) <+ p;
        V(pnet, gnd) <+ p - vchip * iq;
    end
endmodule
