// ------------------------------------------------------------------------------
// ztcbias.va  Behavioural model of the ZTC bias macro
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ztcbias(VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3);

inout VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3;
electrical VDD, VSS, EN, READY, IOUT0, IOUT1, IOUT2, IOUT3;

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

// output bank
parameter real bank_ratio        = 1.0      from (0:inf);        // IOUT over IBANK at the reference pin voltage
parameter real bank_tc           = 0.0;                          // 1/K, temperature coefficient of bank_ratio
parameter real pin_reference     = 0.9;                          // V, pin voltage of bank_ratio
parameter real pin_conductance   = 0.0;                          // 1/V, relative output conductance
parameter real knee_voltage      = 0.1      from (0:inf);        // V, compliance knee

// wake-up, READY and supply current
parameter real wake_tau          = 0.3e-6   from (0:inf);        // s, each of two equal poles
parameter real off_tau           = 20e-9    from (0:inf);        // s, discharge with EN low
parameter real ready_threshold   = 0.9      from (0:1);          // fraction of final current
parameter real ready_tau         = 3e-6     from (0:inf);        // s, replica gate lag
parameter real ready_resistance  = 10e3     from (0:inf);        // Ohm, READY driver
parameter real enable_width      = 0.05     from (0:inf);        // V, EN threshold smoothing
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

    // supply and bank
    supply = V(VDD, VSS);
    output_current = ibank * (1 + vdd_coefficient * (supply - vdd_nominal))
                   * bank_ratio * (1 + bank_tc * delta);

    // enable, and the wake-up as two equal poles; EN low discharges them with off_tau
    enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / enable_width));
    tau    = off_tau + (wake_tau - off_tau) * enable;
    I(wake_first) <+ V(wake_first) - enable;
    I(wake_first) <+ tau * ddt(V(wake_first));
    I(wake)       <+ V(wake) - V(wake_first);
    I(wake)       <+ tau * ddt(V(wake));

    // READY: the replica lags the bank current and is compared with the threshold
    I(lag) <+ V(lag) - V(wake);
    I(lag) <+ (off_tau + (ready_tau - off_tau) * enable) * ddt(V(lag));
    ready_level = enable * 0.5 * (1 + tanh((V(lag) - ready_threshold) / ready_width));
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
