// kahu_csa behavioural model: charge amplifier, feedback device, trim and injection

`include "constants.vams"
`include "disciplines.vams"

module kahu_csa_model(inp, out, vref, rst, trim0, trim1, trim2, plate0, plate1, plate2);
    inout inp, out, vref, rst, trim0, trim1, trim2, plate0, plate1, plate2;
    electrical inp, out, vref, rst, trim0, trim1, trim2, plate0, plate1, plate2;
    electrical stage;

    // feedback capacitance, IN to OUT, at code 0 and added by each trim bit
    parameter real cmain = 160e-15 from (0:inf);
    parameter real ctrim0 = 10e-15 from [0:inf);
    parameter real ctrim1 = 20e-15 from [0:inf);
    parameter real ctrim2 = 40e-15 from [0:inf);

    // amplifier: input capacitance, open-loop gain and unity-gain frequency
    parameter real cin = 2e-12 from [0:inf);
    parameter real a0 = 1e5 from (1:inf);
    parameter real gbw = 150e6 from (0:inf);
    parameter real vlow = 0.02 from [0:inf);
    parameter real vhigh = 1.2 from (0:inf);
    parameter real cstage = 1e-12 from (0:inf);
    parameter real rout = 200 from (0:inf);

    // feedback device: saturation current, specific current, thermal voltage
    // (ut = 0 takes kT/q at the simulation temperature)
    parameter real isat = 1e-9 from (0:inf);
    parameter real ispec = 100e-9 from (0:inf);
    parameter real ut = 0 from [0:inf);

    // sensor leakage pulled out of IN, injection unit, reset switch
    parameter real ileak = 0;
    parameter real cunit = 10e-15 from [0:inf);
    parameter real ron = 10e3 from (0:inf);
    parameter real vlogic = 0.9 from (0:inf);

    // logic inputs switch over 20 mV so that the Jacobian stays smooth
    parameter real vsoft = 0.02 from (0:inf);
    // rounding of the output clamp
    parameter real vknee = 0.01 from (0:inf);

    real thermal, pinch, gm, cf, closed;
    real bit0, bit1, bit2;

    // one side of the channel in the EKV form, F(x) = ln^2(1 + exp(x / 2Ut))
    analog function real side;
        input x, thermal;
        real x, thermal, soft;
        begin
            if (x / (2 * thermal) > 40)
                soft = x / (2 * thermal);
            else
                soft = ln(1 + exp(x / (2 * thermal)));
            side = soft * soft;
        end
    endfunction

    // smooth max(x, 0)
    analog function real softplus;
        input x, knee;
        real x, knee;
        begin
            if (x / knee > 40)
                softplus = x;
            else
                softplus = knee * ln(1 + exp(x / knee));
        end
    endfunction

    analog function real logic_level;
        input v, threshold, soft;
        real v, threshold, soft;
        begin
            logic_level = 0.5 * (1 + tanh((v - threshold) / (2 * soft)));
        end
    endfunction

    analog begin
        thermal = (ut > 0) ? ut : $vt;

        // gate overdrive of Mf set by the replica: ispec F(pinch) = isat
        pinch = 2 * thermal * ln(exp(sqrt(isat / ispec)) - 1);

        // trim code
        bit0 = logic_level(V(trim0), vlogic, vsoft);
        bit1 = logic_level(V(trim1), vlogic, vsoft);
        bit2 = logic_level(V(trim2), vlogic, vsoft);
        cf = cmain + bit0 * ctrim0 + bit1 * ctrim1 + bit2 * ctrim2;

        // charge on Cf and on the input
        I(inp, out) <+ ddt(cf * V(inp, out));
        I(inp) <+ ddt(cin * V(inp));

        // injection units of 1, 2 and 4
        I(plate0, inp) <+ ddt(cunit * V(plate0, inp));
        I(plate1, inp) <+ ddt(2 * cunit * V(plate1, inp));
        I(plate2, inp) <+ ddt(4 * cunit * V(plate2, inp));

        // Mf, OUT to IN. With IN on VREF this is isat (1 - exp(-V/Ut)) forward
        // and grows towards strong inversion when OUT falls below VREF.
        I(out, inp) <+ ispec * (side(pinch - V(inp, vref), thermal) - side(pinch - V(out, vref), thermal));

        // sensor leakage
        I(inp, vref) <+ ileak;

        // reset switch, IN to OUT while RST is high
        closed = logic_level(V(rst), vlogic, vsoft);
        I(inp, out) <+ closed * V(inp, out) / ron;

        // open loop, one pole at gbw / a0, inverting from IN, as a
        // transconductance into its own capacitance. Past a rail the clamp
        // draws the full drive, so the stage stops there without winding up.
        gm = `M_TWO_PI * gbw * cstage;
        I(stage, vref) <+ cstage * ddt(V(stage, vref)) + gm / a0 * V(stage, vref) + gm * V(inp, vref);
        I(stage) <+ gm * (softplus(V(stage) - vhigh, vknee) - softplus(vlow - V(stage), vknee));

        // follower, with its output resistance
        I(out) <+ V(out, stage) / rout;
    end
endmodule
