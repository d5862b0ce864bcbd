// ------------------------------------------------------------------------------
// ztcbias.va  Behavioural model of the ZTC bias macro
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ztcbias(VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3,
               TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);

inout VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3;
input TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3;
electrical TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

// wake-up and READY states, each a fraction from 0 to 1
electrical wake_first, wake, lag;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------

// ZTC device, one unit of M_HI and M_LO
parameter real tnom              = 27.0     from (-273.15:inf);  // C, reference temperature
parameter real vth0              = 0.64;                         // V at tnom
parameter real vth_tc            = 0.7e-3;                       // V/K, threshold fall
parameter real beta0             = 50e-6    from (0:inf);        // A/V^2 at tnom
parameter real mobility_exponent = 1.6;                          // beta goes as T^-exponent
parameter real slope_factor      = 2.0      from (0:inf);        // weak-to-strong inversion blend

// string and loop
parameter real string_r0         = 114e3    from (0:inf);        // Ohm, string top over IBANK
parameter real string_tc1        = 0.5e-3;                       // 1/K, linear temperature coefficient
parameter real string_tc2        = 1.2e-6;                       // 1/K^2, square temperature coefficient
parameter real tap_ratio         = 0.5      from (0:1);          // M_LO gate over string top
parameter real high_count        = 1        from [1:inf);        // M_HI units
parameter real low_count         = 1        from [1:inf);        // M_LO units
parameter real load_share        = 0.25     from (0:inf);        // D load current over IBANK

// supply
parameter real vdd_nominal       = 1.8      from (0:inf);        // V, supply of the fit
parameter real vdd_coefficient   = 0.0;                          // 1/V, IBANK change per volt

// trim DAC, weights in mirror units of the core
parameter real trim_base         = 2.0      from (0:inf);        // units, base straight into NGATE
parameter real trim_segment0     = 1.0      from [0:inf);        // units, segment 0
parameter real trim_segment1     = 1.0      from [0:inf);        // units, segment 1
parameter real trim_segment2     = 1.0      from [0:inf);        // units, segment 2
parameter real trim_segment3     = 1.0      from [0:inf);        // units, segment 3
parameter real trim_finger4      = 0.5      from [0:1];          // share of segment t passed by bit 4's 16 fingers
parameter real trim_finger3      = 0.25     from [0:1];          // share passed by bit 3's 8 fingers
parameter real trim_finger2      = 0.125    from [0:1];          // share passed by bit 2's 4 fingers
parameter real trim_finger1      = 0.0625   from [0:1];          // share passed by bit 1's 2 fingers
parameter real trim_finger0      = 0.03125  from [0:1];          // share passed by bit 0's finger

// output bank
parameter real bank_ratio        = 1.0      from (0:inf);        // IOUT over IBANK at the reference pin voltage
parameter real bank_tc           = 0.0;                          // 1/K, temperature coefficient of bank_ratio
parameter real pin_reference     = 0.9;                          // V, pin voltage of bank_ratio
parameter real pin_conductance   = 0.0;                          // 1/V, relative output conductance
parameter real knee_voltage      = 0.1      from (0:inf);        // V, compliance knee

// wake-up, READY and supply current
parameter real wake_tau          = 0.3e-6   from (0:inf);        // s, each of two equal poles
parameter real off_tau           = 20e-9    from (0:inf);        // s, discharge with EN low
parameter real ready_threshold   = 0.9      from (0:1);          // replica over the unlagged copy at READY's rise
parameter real ready_tau         = 3e-6     from (0:inf);        // s, replica gate lag
parameter real ready_resistance  = 10e3     from (0:inf);        // Ohm, READY driver
parameter real enable_width      = 0.05     from (0:inf);        // V, EN and TRIM threshold smoothing
parameter real ready_width       = 0.01     from (0:inf);        // fraction, READY threshold smoothing
parameter real supply_on         = 32e-6    from [0:inf);        // A, supply current added once awake
parameter real supply_off        = 1e-9     from [0:inf);        // A, supply current with EN low

// ------------------------------------------------------------------------------
// ZTC device and loop balance
// ------------------------------------------------------------------------------

// drain current of one ZTC unit in saturation, EKV blend of weak and strong inversion
analog function real ztc_current;
    input gate, kelvin, vth_nominal, vth_slope, beta_nominal, exponent, slope, kelvin_nominal;
    real gate, kelvin, vth_nominal, vth_slope, beta_nominal, exponent, slope, kelvin_nominal;
    real thermal, beta, vth, blend;
    begin
        thermal = `P_K * kelvin / `P_Q;
        beta    = beta_nominal * pow(kelvin / kelvin_nominal, -exponent);
        vth     = vth_nominal - vth_slope * (kelvin - kelvin_nominal);
        blend   = ln(1 + exp((gate - vth) / (2 * slope * thermal)));
        ztc_current = 2 * slope * beta * thermal * thermal * blend * blend;
    end
endfunction

real kelvin, kelvin_nominal, delta, resistance;
real low, high, middle, surplus, ibank;
integer step;

real supply, enable, tau, ready_level, output_current;
real bit6, bit5, bit4, bit3, bit2, bit1, bit0;
real feeds0, feeds1, feeds2, feeds3, share, mirror_units, untrimmed, reference;
real replica, copy;

analog begin

    // loop balance at D: M_HI on the string top plus M_LO on its tap carry the
    // D load's share of IBANK, with the string top at IBANK times R(T)
    kelvin         = $temperature;
    kelvin_nominal = tnom + `P_CELSIUS0;
    delta          = kelvin - kelvin_nominal;
    resistance     = string_r0 * (1 + string_tc1 * delta + string_tc2 * delta * delta);

    // Bisection on log IBANK from 10 nA to 1 mA, which stays above the loop's
    // zero-current state, as the start-up does.
    low  = ln(10e-9);
    high = ln(1e-3);
    for (step = 0; step < 60; step = step + 1) begin
        middle  = 0.5 * (low + high);
        ibank   = exp(middle);
        surplus = high_count * ztc_current(ibank * resistance, kelvin, vth0, vth_tc, beta0,
                              mobility_exponent, slope_factor, kelvin_nominal)
                + low_count * ztc_current(tap_ratio * ibank * resistance, kelvin, vth0, vth_tc, beta0,
                              mobility_exponent, slope_factor, kelvin_nominal)
                - load_share * ibank;
        if (surplus > 0)
            high = middle;
        else
            low = middle;
    end
    ibank = exp(0.5 * (low + high));

    // trim code from the pins, TRIM6 the sign
    supply = V(VDD, VSS);
    bit6 = 0.5 * (1 + tanh((V(TRIM6, VSS) - 0.5 * supply) / enable_width));
    bit5 = 0.5 * (1 + tanh((V(TRIM5, VSS) - 0.5 * supply) / enable_width));
    bit4 = 0.5 * (1 + tanh((V(TRIM4, VSS) - 0.5 * supply) / enable_width));
    bit3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - 0.5 * supply) / enable_width));
    bit2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * supply) / enable_width));
    bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * supply) / enable_width));
    bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * supply) / enable_width));

    // u = code + 64 = 32 t + f, so t = 2 (1 - bit6) + bit5, and segment t
    // feeds the fine divider
    feeds0 = bit6 * (1 - bit5);
    feeds1 = bit6 * bit5;
    feeds2 = (1 - bit6) * (1 - bit5);
    feeds3 = (1 - bit6) * bit5;
    share  = bit4 * trim_finger4 + bit3 * trim_finger3 + bit2 * trim_finger2
           + bit1 * trim_finger1 + bit0 * trim_finger0;

    // base, the segments below t whole, and f's share of segment t; code 0
    // (t = 2, f = 0) carries the untrimmed IBANK
    mirror_units = trim_base
                 + (feeds1 + feeds2 + feeds3) * trim_segment0
                 + (feeds2 + feeds3) * trim_segment1
                 + feeds3 * trim_segment2
                 + share * (feeds0 * trim_segment0 + feeds1 * trim_segment1
                            + feeds2 * trim_segment2 + feeds3 * trim_segment3);
    untrimmed = trim_base + trim_segment0 + trim_segment1;
    reference = ibank * mirror_units / untrimmed;

    // supply and bank
    output_current = reference * (1 + vdd_coefficient * (supply - vdd_nominal))
                   * bank_ratio * (1 + bank_tc * delta);

    // enable, and the wake-up as two equal poles; EN low discharges them with off_tau
    enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / enable_width));
    tau    = off_tau + (wake_tau - off_tau) * enable;
    I(wake_first) <+ V(wake_first) - enable;
    I(wake_first) <+ tau * ddt(V(wake_first));
    I(wake)       <+ V(wake) - V(wake_first);
    I(wake)       <+ tau * ddt(V(wake));

    // READY: the lagged replica against ready_threshold of the unlagged copy,
    // both on the trimmed reference, so the threshold follows the code
    I(lag) <+ V(lag) - V(wake);
    I(lag) <+ (off_tau + (ready_tau - off_tau) * enable) * ddt(V(lag));
    replica = V(lag) * reference;

    // The copy is held above a millionth of its final current, so that READY
    // stays low at the enable edge, where both currents are still zero.
    copy = max(V(wake), 1e-6) * reference;
    ready_level = enable * 0.5 * (1 + tanh((replica / copy - ready_threshold) / ready_width));
    I(READY, VSS) <+ (V(READY, VSS) - ready_level * supply) / ready_resistance;

    // sinks with their compliance knee and output conductance
    I(IOUT0, VSS) <+ V(wake) * output_current * (1 + pin_conductance * (V(IOUT0, VSS) - pin_reference))
                   * tanh(V(IOUT0, VSS) / knee_voltage);
    I(IOUT1, VSS) <+ V(wake) * output_current * (1 + pin_conductance * (V(IOUT1, VSS) - pin_reference))
                   * tanh(V(IOUT1, VSS) / knee_voltage);
    I(IOUT2, VSS) <+ V(wake) * output_current * (1 + pin_conductance * (V(IOUT2, VSS) - pin_reference))
                   * tanh(V(IOUT2, VSS) / knee_voltage);
    I(IOUT3, VSS) <+ V(wake) * output_current * (1 + pin_conductance * (V(IOUT3, VSS) - pin_reference))
                   * tanh(V(IOUT3, VSS) / knee_voltage);

    // supply current
    I(VDD, VSS) <+ supply_off + V(wake) * supply_on;

end

endmodule
