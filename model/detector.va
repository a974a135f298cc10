// Wake-up path: hysteretic threshold on STORE

`include "constants.vams"
`include "disciplines.vams"

module detector(store, vload, vss);
    inout store, vload, vss;
    electrical store, vload, vss;
    electrical state;

    (* type="instance" *) parameter real vrelease = 1.0 from (0:inf);
    (* type="instance" *) parameter real vdisconnect = 0.836 from (0:vrelease);
    (* type="instance" *) parameter real iq = 176.5e-9 from [0:inf);
    (* type="instance" *) parameter real ron = 5e3 from (0:inf);
    (* type="instance" *) parameter real vron = 1.2 from (0:inf);
    (* type="instance" *) parameter real vton = 0.5 from [0:vron);
    (* type="instance" *) parameter real goff = 1e-10 from [0:inf);
    (* type="instance" *) parameter real rdis = 10e3 from (0:inf);
    (* type="instance" *) parameter real tau = 2e-6 from (0:inf);
    (* type="instance" *) parameter real gain = 20 from (1:inf);

    // The on fraction follows the state's sign steeply, so that every stable
    // state (|x| above 0.97 at gain 20) gives a fully on or fully off switch.
    localparam real steepness = 20;

    real knee, drive, center, slope, x, on, overdrive;

    analog begin
        // fold of x = tanh(gain x + u): gain (1 - knee^2) = 1
        knee = sqrt(1 - 1 / gain);

        // input at the fold: u = +-(gain knee - atanh(knee))
        drive = gain * knee - atanh(knee);

        // u = slope (V(store) - center) reaches +drive at vrelease, -drive at vdisconnect
        center = (vrelease + vdisconnect) / 2;
        slope = 2 * drive / (vrelease - vdisconnect);

        // state: tau dx/dt = tanh(gain x + u) - x
        x = V(state, vss);
        I(state, vss) <+ x - tanh(gain * x + slope * (V(store, vss) - center));
        I(state, vss) <+ ddt(tau * x);

        // header in triode: g = goff + on (STORE - vton) / (ron (vron - vton)),
        // with the overdrive kept above about 5 mV
        on = 0.5 * (1 + tanh(steepness * x));
        overdrive = 0.5 * (V(store, vss) - vton + sqrt(pow(V(store, vss) - vton, 2) + 1e-4));
        I(store, vload) <+ (goff + on * overdrive / (ron * (vron - vton))) * V(store, vload);

        // load discharge while off: g = (1 - on) / rdis
        I(vload, vss) <+ (1 - on) / rdis * V(vload, vss);

        // quiescent current, faded out below about 50 mV so that it cannot pull STORE below VSS
        I(store, vss) <+ iq * tanh(V(store, vss) / 0.02);
    end
endmodule
