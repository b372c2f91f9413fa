// Behavioural model of pulser_analog: bias DAC, sample-and-hold, gated ring with its output
// buffer, and the divide-by-two with the static counter. The DAC current is held while SAMPLE is
// high, and the ring runs on the held current while ON or RUN is high, at a frequency and
// amplitude that follow that current, the supply and the temperature. The counter outputs are the
// binary count of divide-by-two edges, taken algebraically from an integrated count.
// Internal nodes hold the current in uA, the ring phase in cycles and the count in counts.
`include "constants.vams"
`include "disciplines.vams"

module pulser_model(VDD, VSS, IREF, ON, DATA, BIAS_EN, SAMPLE, RUN, DIV_EN, DIV_RST, CNT_EN,
                    CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, OUTP, OUTN, Q0, Q1, Q2, Q3, Q4, Q5, Q6);
    inout VDD, VSS, IREF, ON, DATA, BIAS_EN, SAMPLE, RUN, DIV_EN, DIV_RST, CNT_EN;
    inout CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, OUTP, OUTN, Q0, Q1, Q2, Q3, Q4, Q5, Q6;
    electrical VDD, VSS, IREF, ON, DATA, BIAS_EN, SAMPLE, RUN, DIV_EN, DIV_RST, CNT_EN;
    electrical CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, OUTP, OUTN, Q0, Q1, Q2, Q3, Q4, Q5, Q6;
    electrical held, lag, envelope, phase, count;

    // DAC, uA
    parameter real dac_offset = 93.6 from (0:inf);
    parameter real dac_bit0 = 0.687;
    parameter real dac_bit1 = 1.374;
    parameter real dac_bit2 = 2.748;
    parameter real dac_bit3 = 5.496;
    parameter real dac_bit4 = 10.99;
    parameter real dac_bit5 = 21.98;

    // ring against held current (uA), supply (V) and temperature (C)
    parameter real current_center = 115 from (0:inf);
    parameter real current_low = 90 from (0:inf);
    parameter real current_high = 140 from (0:inf);
    parameter real supply_center = 1.8 from (0:inf);
    parameter real temperature_center = 27;
    parameter real frequency_center = 3.3e9 from (0:inf);
    parameter real frequency_slope = 0.8;
    parameter real frequency_curvature = 0;
    parameter real frequency_supply = 0;
    parameter real frequency_temperature = 0;
    parameter real amplitude_center = 0.85 from (0:inf);
    parameter real amplitude_slope = -0.5;
    parameter real amplitude_curvature = 0;
    parameter real amplitude_supply = 0;
    parameter real amplitude_temperature = 0;

    // output envelope, time constant of each of its two lags
    parameter real envelope_rise = 0.2e-9 from (0:inf);
    parameter real envelope_fall = 0.1e-9 from (0:inf);

    // hold, inputs, counter and time step
    parameter real sample_time = 20e-9 from (0:inf);
    parameter real restart_time = 0.1e-9 from (0:inf);
    parameter real reference_load = 50e3 from (0:inf);
    parameter real input_width = 0.02 from (0:inf);
    parameter real count_sharpness = 3 from (0:inf);
    parameter real count_start = 0.5;
    parameter real points_per_cycle = 40 from (4:inf);

    real supply, half, width, temperature, unit;
    real bit0, bit1, bit2, bit3, bit4, bit5;
    real enabled, sampling, on, run, divider, counting, reset, sign;
    real current, biased, ratio, low, high, frequency, amplitude;
    real ringing, ring, lag_time, swing, carrier;

    // tanh with its argument clamped; with plain tanh the operating point ended in nan node voltages
    analog function real limited_tanh;
        input argument;
        real argument;
        limited_tanh = tanh(min(max(argument, -20), 20));
    endfunction

    // share of the way from low to high, with the threshold at the centre of width
    analog function real level;
        input voltage, threshold, width;
        real voltage, threshold, width;
        level = 0.5 * (1 + limited_tanh((voltage - threshold) / width));
    endfunction

    // slope x + curvature x^2 between low and high, continued along its tangent outside
    analog function real log_quadratic;
        input x, low, high, slope, curvature;
        real x, low, high, slope, curvature, inside;
        begin
            inside = min(max(x, low), high);
            log_quadratic = slope * inside + curvature * inside * inside + (slope + 2 * curvature * inside) * (x - inside);
        end
    endfunction

    // bit of a count, high while frac(count / period) >= 0.5; each edge is as wide in counts for every bit
    analog function real count_bit;
        input count, period, sharpness;
        real count, period, sharpness;
        count_bit = 0.5 * (1 - limited_tanh(sharpness * period * sin(`M_TWO_PI * count / period)));
    endfunction

    analog begin
        supply = V(VDD, VSS);
        half = supply / 2;
        width = input_width * supply;
        temperature = $temperature - `P_CELSIUS0;
        // Internal node equations are scaled by 1 mS, and the phase and count equations are written
        // per ns, so that every term stays near 1 mA.
        unit = 1e-3;

        // inputs
        bit0 = level(V(CODE0, VSS), half, width);
        bit1 = level(V(CODE1, VSS), half, width);
        bit2 = level(V(CODE2, VSS), half, width);
        bit3 = level(V(CODE3, VSS), half, width);
        bit4 = level(V(CODE4, VSS), half, width);
        bit5 = level(V(CODE5, VSS), half, width);
        enabled = level(V(BIAS_EN, VSS), half, width);
        sampling = level(V(SAMPLE, VSS), half, width);
        on = level(V(ON, VSS), half, width);
        run = level(V(RUN, VSS), half, width);
        divider = level(V(DIV_EN, VSS), half, width);
        counting = level(V(CNT_EN, VSS), half, width);
        reset = level(V(DIV_RST, VSS), half, width);
        sign = -limited_tanh((V(DATA, VSS) - half) / width);

        // reference input, a load while the DAC is enabled
        I(IREF, VSS) <+ (enabled / reference_load + 1e-12) * V(IREF, VSS);

        // DAC current
        current = dac_offset + dac_bit0 * bit0 + dac_bit1 * bit1 + dac_bit2 * bit2
                  + dac_bit3 * bit3 + dac_bit4 * bit4 + dac_bit5 * bit5;

        // sample and hold, with a leak of 1e-9 of the sampling conductance
        I(held) <+ unit * (sample_time * ddt(V(held)) + sampling * (V(held) - enabled * current) + 1e-9 * V(held));

        // frequency and differential peak amplitude on the held current
        biased = level(V(held), 0.5 * dac_offset, 0.05 * dac_offset);
        ratio = ln(max(V(held), 1e-3 * current_center) / current_center);
        low = ln(current_low / current_center);
        high = ln(current_high / current_center);
        frequency = frequency_center * exp(log_quadratic(ratio, low, high, frequency_slope, frequency_curvature))
                    * (1 + frequency_supply * (supply - supply_center))
                    * (1 + frequency_temperature * (temperature - temperature_center));
        amplitude = amplitude_center * exp(log_quadratic(ratio, low, high, amplitude_slope, amplitude_curvature))
                    * (1 + amplitude_supply * (supply - supply_center))
                    * (1 + amplitude_temperature * (temperature - temperature_center));

        // output envelope, two lags on ON
        lag_time = envelope_fall + (envelope_rise - envelope_fall) * on;
        I(lag) <+ unit * (lag_time * ddt(V(lag)) + V(lag) - on);
        I(envelope) <+ unit * (lag_time * ddt(V(envelope)) + V(envelope) - V(lag));

        // The ring keeps its phase until the envelope has died away, so the output's decay does not
        // chirp, and restarts from zero phase for the next pulse.
        ringing = level(V(envelope), 0.01, 0.002);
        ring = biased * (1 - (1 - on) * (1 - run) * (1 - ringing));
        I(phase) <+ unit * 1e-9 * (ddt(V(phase)) - ring * frequency + (1 - ring) * V(phase) / restart_time);

        // divide-by-two edges counted while the ring runs and the divider and counter are enabled
        I(count) <+ unit * 1e-9 * (ddt(V(count)) - ring * divider * counting * frequency / 2
                                   + reset * (V(count) - count_start) / restart_time)
                    + unit * 1e-9 * (V(count) - count_start);

        // outputs at VDD with no swing while the envelope is zero
        swing = amplitude * biased * V(envelope);
        carrier = sign * sin(`M_TWO_PI * V(phase));
        V(OUTP, VSS) <+ supply - 0.5 * swing * (1 - carrier);
        V(OUTN, VSS) <+ supply - 0.5 * swing * (1 + carrier);
        if (on > 1e-3 || V(envelope) > 1e-4)
            $bound_step(1 / (points_per_cycle * max(frequency, 1e9)));

        // counter outputs
        V(Q0, VSS) <+ supply * count_bit(V(count), 2, count_sharpness);
        V(Q1, VSS) <+ supply * count_bit(V(count), 4, count_sharpness);
        V(Q2, VSS) <+ supply * count_bit(V(count), 8, count_sharpness);
        V(Q3, VSS) <+ supply * count_bit(V(count), 16, count_sharpness);
        V(Q4, VSS) <+ supply * count_bit(V(count), 32, count_sharpness);
        V(Q5, VSS) <+ supply * count_bit(V(count), 64, count_sharpness);
        V(Q6, VSS) <+ supply * count_bit(V(count), 128, count_sharpness);
    end
endmodule
