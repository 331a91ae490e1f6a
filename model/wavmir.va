`include "constants.vams"
`include "disciplines.vams"

module wavmir(vdd, vss, en, isnk0, isnk1, isnk2, isnk3, isnk4, isnk5, isnk6, isnk7,
              isrc0, isrc1, isrc2, isrc3);
    inout vdd, vss, en;
    inout isnk0, isnk1, isnk2, isnk3, isnk4, isnk5, isnk6, isnk7;
    inout isrc0, isrc1, isrc2, isrc3;
    electrical vdd, vss, en;
    electrical isnk0, isnk1, isnk2, isnk3, isnk4, isnk5, isnk6, isnk7;
    electrical isrc0, isrc1, isrc2, isrc3;

    // core current at tnom and vnom, and its drift
    parameter real core_current = 10e-6 from (0:inf);
    parameter real tnom = 27 from (-273.15:inf);
    parameter real vnom = 1.2 from (0:inf);
    parameter real core_tc1 = 0;
    parameter real core_tc2 = 0;
    parameter real core_supply = 0;

    // supply current other than the outputs, as a multiple of the core current
    parameter real quiescent_ratio = 0 from [0:inf);

    // enable threshold is half the supply
    parameter real enable_width = 0.02 from (0:inf);

    // outputs: ratio at the pin voltage below, knee, its sharpness, output resistance
    // at core_current; a knee moves with temperature by the shared tc
    parameter real sink_pin = 0.7;
    parameter real sink_knee_tc = 0;
    parameter real sink0_ratio = 2 from (0:inf);
    parameter real sink0_knee = 0.12 from (0:inf);
    parameter real sink0_sharpness = 1 from (0:inf);
    parameter real sink0_ro = 1e7 from (0:inf);
    parameter real sink1_ratio = 2 from (0:inf);
    parameter real sink1_knee = 0.12 from (0:inf);
    parameter real sink1_sharpness = 1 from (0:inf);
    parameter real sink1_ro = 1e7 from (0:inf);
    parameter real sink2_ratio = 2 from (0:inf);
    parameter real sink2_knee = 0.12 from (0:inf);
    parameter real sink2_sharpness = 1 from (0:inf);
    parameter real sink2_ro = 1e7 from (0:inf);
    parameter real sink3_ratio = 2 from (0:inf);
    parameter real sink3_knee = 0.12 from (0:inf);
    parameter real sink3_sharpness = 1 from (0:inf);
    parameter real sink3_ro = 1e7 from (0:inf);
    parameter real sink4_ratio = 2 from (0:inf);
    parameter real sink4_knee = 0.12 from (0:inf);
    parameter real sink4_sharpness = 1 from (0:inf);
    parameter real sink4_ro = 1e7 from (0:inf);
    parameter real sink5_ratio = 2 from (0:inf);
    parameter real sink5_knee = 0.12 from (0:inf);
    parameter real sink5_sharpness = 1 from (0:inf);
    parameter real sink5_ro = 1e7 from (0:inf);
    parameter real sink6_ratio = 2 from (0:inf);
    parameter real sink6_knee = 0.12 from (0:inf);
    parameter real sink6_sharpness = 1 from (0:inf);
    parameter real sink6_ro = 1e7 from (0:inf);
    parameter real sink7_ratio = 2 from (0:inf);
    parameter real sink7_knee = 0.12 from (0:inf);
    parameter real sink7_sharpness = 1 from (0:inf);
    parameter real sink7_ro = 1e7 from (0:inf);

    // sources take their pin voltage from vdd
    parameter real source_pin = 0.5;
    parameter real source_knee_tc = 0;
    parameter real source0_ratio = 2 from (0:inf);
    parameter real source0_knee = 0.12 from (0:inf);
    parameter real source0_sharpness = 1 from (0:inf);
    parameter real source0_ro = 1e7 from (0:inf);
    parameter real source1_ratio = 2 from (0:inf);
    parameter real source1_knee = 0.12 from (0:inf);
    parameter real source1_sharpness = 1 from (0:inf);
    parameter real source1_ro = 1e7 from (0:inf);
    parameter real source2_ratio = 2 from (0:inf);
    parameter real source2_knee = 0.12 from (0:inf);
    parameter real source2_sharpness = 1 from (0:inf);
    parameter real source2_ro = 1e7 from (0:inf);
    parameter real source3_ratio = 2 from (0:inf);
    parameter real source3_knee = 0.12 from (0:inf);
    parameter real source3_sharpness = 1 from (0:inf);
    parameter real source3_ro = 1e7 from (0:inf);

    real dt, on, core, scale, sink_shift, source_shift;

    // knee tanh(|x|^s)^(1/s): a triode slope far below it, an exponential tail above it
    analog function real knee;
        input v, corner, sharpness;
        real v, corner, sharpness, x;
        begin
            x = abs(v) / max(corner, 1e-3);
            if (x < 1e-6)
                knee = v / max(corner, 1e-3);
            else if (v < 0)
                knee = -pow(tanh(pow(x, sharpness)), 1 / sharpness);
            else
                knee = pow(tanh(pow(x, sharpness)), 1 / sharpness);
        end
    endfunction

    analog function real mirror;
        input v, saturated, conductance, pin, corner, sharpness;
        real v, saturated, conductance, pin, corner, sharpness;
        begin
            mirror = (saturated + conductance * (v - pin)) * knee(v, corner, sharpness);
        end
    endfunction

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / enable_width));

        // core
        core = on * core_current * (1 + core_tc1 * dt + core_tc2 * dt * dt)
               * (1 + core_supply * (V(vdd, vss) - vnom));
        scale = core / core_current;
        sink_shift = sink_knee_tc * dt;
        source_shift = source_knee_tc * dt;

        I(vdd, vss) <+ quiescent_ratio * core;

        // sinks
        I(isnk0, vss) <+ mirror(V(isnk0, vss), sink0_ratio * core, scale / sink0_ro, sink_pin,
                                sink0_knee + sink_shift, sink0_sharpness);
        I(isnk1, vss) <+ mirror(V(isnk1, vss), sink1_ratio * core, scale / sink1_ro, sink_pin,
                                sink1_knee + sink_shift, sink1_sharpness);
        I(isnk2, vss) <+ mirror(V(isnk2, vss), sink2_ratio * core, scale / sink2_ro, sink_pin,
                                sink2_knee + sink_shift, sink2_sharpness);
        I(isnk3, vss) <+ mirror(V(isnk3, vss), sink3_ratio * core, scale / sink3_ro, sink_pin,
                                sink3_knee + sink_shift, sink3_sharpness);
        I(isnk4, vss) <+ mirror(V(isnk4, vss), sink4_ratio * core, scale / sink4_ro, sink_pin,
                                sink4_knee + sink_shift, sink4_sharpness);
        I(isnk5, vss) <+ mirror(V(isnk5, vss), sink5_ratio * core, scale / sink5_ro, sink_pin,
                                sink5_knee + sink_shift, sink5_sharpness);
        I(isnk6, vss) <+ mirror(V(isnk6, vss), sink6_ratio * core, scale / sink6_ro, sink_pin,
                                sink6_knee + sink_shift, sink6_sharpness);
        I(isnk7, vss) <+ mirror(V(isnk7, vss), sink7_ratio * core, scale / sink7_ro, sink_pin,
                                sink7_knee + sink_shift, sink7_sharpness);

        // sources
        I(vdd, isrc0) <+ mirror(V(vdd, isrc0), source0_ratio * core, scale / source0_ro, source_pin,
                                source0_knee + source_shift, source0_sharpness);
        I(vdd, isrc1) <+ mirror(V(vdd, isrc1), source1_ratio * core, scale / source1_ro, source_pin,
                                source1_knee + source_shift, source1_sharpness);
        I(vdd, isrc2) <+ mirror(V(vdd, isrc2), source2_ratio * core, scale / source2_ro, source_pin,
                                source2_knee + source_shift, source2_sharpness);
        I(vdd, isrc3) <+ mirror(V(vdd, isrc3), source3_ratio * core, scale / source3_ro, source_pin,
                                source3_knee + source_shift, source3_sharpness);
    end
endmodule
