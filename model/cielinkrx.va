// ----------------------------------------------------------------------
// cielinkrx.va
// Behavioural model of the receiver macro
// ----------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module cielinkrx (VDD, VSS, INP, INN, IREF, CLK, PD,
                  CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6,
                  CMP, OUTP, OUTN);

    inout  VDD, VSS;
    input  INP, INN, IREF, CLK, PD;
    input  CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6;
    output CMP, OUTP, OUTN;
    electrical VDD, VSS, INP, INN, IREF, CLK, PD;
    electrical CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6;
    electrical CMP, OUTP, OUTN;

    // TIA drains, first limiter stage
    electrical tiap, tian, midp, midn;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    // TIA
    parameter real transconductance      = 1.4e-3   from (0:inf);
    parameter real tail_current          = 200e-6   from (0:inf);
    parameter real noise_factor          = 1.0      from [0:inf);
    parameter real feedback_resistance   = 14e3     from (0:inf);
    parameter real bridge_capacitance    = 5e-15    from [0:inf);
    parameter real input_capacitance     = 20e-15   from [0:inf);
    parameter real input_conductance     = 0        from (-inf:inf);
    parameter real input_level           = 1.1      from (-inf:inf);
    parameter real drain_capacitance     = 40e-15   from [0:inf);
    parameter real drain_conductance     = 150e-6   from (0:inf);
    parameter real drain_drop            = 0.7      from (-inf:inf);

    // DAC and offset
    parameter real dac_step              = 0.625e-6 from (0:inf);
    parameter real dac_noise             = 0        from [0:inf);
    parameter real offset_current        = 0        from (-inf:inf);
    parameter real code_width            = 20e-3    from (0:inf);

    // limiter
    parameter real first_gain            = 3.0      from (0:inf);
    parameter real first_limit           = 0.5      from (0:inf);
    parameter real first_pole            = 1e9      from (0:inf);
    parameter real first_resistance      = 2.5e3    from (0:inf);
    parameter real second_gain           = 1.6      from (0:inf);
    parameter real second_limit          = 0.43     from (0:inf);
    parameter real second_pole           = 2e9      from (0:inf);
    parameter real second_resistance     = 1.3e3    from (0:inf);

    // comparator and reference
    parameter real comparator_offset     = 0        from (-inf:inf);
    parameter real comparator_width      = 1e-3     from (0:inf);
    parameter real comparator_resistance = 1e3      from (0:inf);
    parameter real reference_resistance  = 30e3     from (0:inf);

    // power-down switches, from the schematic's device sizes
    parameter real clamp_resistance      = 1.5e3    from (0:inf);
    parameter real switch_resistance     = 700      from (0:inf);

    real thermal, half_tail, share, code, unit;
    real first_current, first_capacitance, first_share;
    real second_current, second_capacitance, second_share;
    real decision, awake;

    analog begin
        thermal   = 4 * `P_K * $temperature;

        // Every bias current scales with awake, which PD takes to zero.
        awake     = (1 - tanh((V(PD, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        half_tail = awake * tail_current / 2;

        // --------------------------------------------------------------
        // Input pair
        // --------------------------------------------------------------

        // The INP device drains TIAN and the INN device drains TIAP.
        share = half_tail * tanh(transconductance * V(INP, INN) / tail_current);
        I(tian, VSS) <+ half_tail + share;
        I(tiap, VSS) <+ half_tail - share;
        I(tian, VSS) <+ white_noise(thermal * noise_factor * transconductance, "pair");
        I(tiap, VSS) <+ white_noise(thermal * noise_factor * transconductance, "pair");

        // --------------------------------------------------------------
        // Drain loads
        // --------------------------------------------------------------

        // Each load carries half the tail at drain_drop below VDD.
        I(VDD, tian) <+ half_tail + drain_conductance * (V(VDD, tian) - awake * drain_drop);
        I(VDD, tiap) <+ half_tail + drain_conductance * (V(VDD, tiap) - awake * drain_drop);
        I(VDD, tian) <+ white_noise(thermal * drain_conductance, "load");
        I(VDD, tiap) <+ white_noise(thermal * drain_conductance, "load");
        I(tian, VSS) <+ drain_capacitance * ddt(V(tian, VSS));
        I(tiap, VSS) <+ drain_capacitance * ddt(V(tiap, VSS));

        // --------------------------------------------------------------
        // Feedback and bridge
        // --------------------------------------------------------------

        I(INP, tian) <+ V(INP, tian) / feedback_resistance;
        I(INN, tiap) <+ V(INN, tiap) / feedback_resistance;
        I(INP, tian) <+ bridge_capacitance * ddt(V(INP, tian));
        I(INN, tiap) <+ bridge_capacitance * ddt(V(INN, tiap));
        I(INP, tian) <+ white_noise(thermal / feedback_resistance, "feedback");
        I(INN, tiap) <+ white_noise(thermal / feedback_resistance, "feedback");

        // --------------------------------------------------------------
        // Inputs
        // --------------------------------------------------------------

        I(INP, VSS) <+ input_conductance * (V(INP, VSS) - input_level);
        I(INN, VSS) <+ input_conductance * (V(INN, VSS) - input_level);
        I(INP, VSS) <+ input_capacitance * ddt(V(INP, VSS));
        I(INN, VSS) <+ input_capacitance * ddt(V(INN, VSS));

        // clamps to VDD in power-down
        I(INP, VDD) <+ (1 - awake) * V(INP, VDD) / clamp_resistance;
        I(INN, VDD) <+ (1 - awake) * V(INN, VDD) / clamp_resistance;

        // --------------------------------------------------------------
        // DAC
        // --------------------------------------------------------------

        code = 0;
        code = code +  1 * (1 + tanh((V(CODE0, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code +  2 * (1 + tanh((V(CODE1, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code +  4 * (1 + tanh((V(CODE2, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code +  8 * (1 + tanh((V(CODE3, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code + 16 * (1 + tanh((V(CODE4, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code + 32 * (1 + tanh((V(CODE5, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;
        code = code + 64 * (1 + tanh((V(CODE6, VSS) - V(VDD, VSS) / 2) / code_width)) / 2;

        // Code k sinks k + 1 units from INP and 129 - k from INN.
        unit = awake * dac_step / 2;
        I(INP, VSS) <+ unit * (code + 1) - awake * offset_current / 2;
        I(INN, VSS) <+ unit * (129 - code) + awake * offset_current / 2;
        I(INP, VSS) <+ white_noise(dac_noise, "dac");
        I(INN, VSS) <+ white_noise(dac_noise, "dac");

        // --------------------------------------------------------------
        // Limiter
        // --------------------------------------------------------------

        first_current     = awake * first_limit / first_resistance;
        first_capacitance = 1 / (`M_TWO_PI * first_resistance * first_pole);
        first_share = first_current / 2
                    * tanh(first_gain * V(tiap, tian) / first_limit);
        I(VDD, midp) <+ V(VDD, midp) / first_resistance;
        I(VDD, midn) <+ V(VDD, midn) / first_resistance;
        I(midp, VSS) <+ first_current / 2 - first_share;
        I(midn, VSS) <+ first_current / 2 + first_share;
        I(midp, VSS) <+ first_capacitance * ddt(V(midp, VSS));
        I(midn, VSS) <+ first_capacitance * ddt(V(midn, VSS));

        second_current     = awake * second_limit / second_resistance;
        second_capacitance = 1 / (`M_TWO_PI * second_resistance * second_pole);
        second_share = second_current / 2
                     * tanh(second_gain * V(midp, midn) / second_limit);
        I(VDD, OUTP) <+ V(VDD, OUTP) / second_resistance;
        I(VDD, OUTN) <+ V(VDD, OUTN) / second_resistance;
        I(OUTP, VSS) <+ second_current / 2 - second_share;
        I(OUTN, VSS) <+ second_current / 2 + second_share;
        I(OUTP, VSS) <+ second_capacitance * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ second_capacitance * ddt(V(OUTN, VSS));

        // --------------------------------------------------------------
        // Comparator and reference
        // --------------------------------------------------------------

        // CMP follows the outputs continuously, and the logic samples it
        // at its own clock edge.
        decision = (1 + tanh((V(OUTP, OUTN) - comparator_offset) / comparator_width)) / 2;
        I(CMP, VSS) <+ (V(CMP, VSS) - decision * V(VDD, VSS)) / comparator_resistance;

        I(IREF, VSS) <+ V(IREF, VSS) * (awake / reference_resistance
                                        + (1 - awake) / switch_resistance);
    end

endmodule
