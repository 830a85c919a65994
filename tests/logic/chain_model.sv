// ----------------------------------------------------------------------------
// chain_model.sv  behavioural CSA, shaper and comparators
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module chain_model #(
    parameter real TEST_GAIN_MV_PER_FC   = 20.37,
    parameter real SENSOR_GAIN_MV_PER_FC = 19.82,
    parameter real SHAPING_TIME_NS       = 32.0,
    parameter real DEPTH1_MV             = 30.0,
    parameter real DEPTH2_MV             = 90.0,
    parameter real DEPTH3_MV             = 160.0,
    parameter real DEPTH4_MV             = 250.0,
    parameter real HYSTERESIS_MV         = 10.0,
    parameter real COMPARATOR_DELAY_NS   = 15.0,
    parameter real STEP_NS               = 1.0,
    parameter real PULSE_LIFE_NS         = 1000.0
) (
    input  logic       inject,
    input  real        test_charge_fc,
    output logic [4:1] hit
);

    // ------------------------------------------------------------------------
    // Charges in flight
    // ------------------------------------------------------------------------

    real arrival_ns [$];
    real peak_mv    [$];

    always @(posedge inject) begin
        arrival_ns.push_back($realtime);
        peak_mv.push_back(TEST_GAIN_MV_PER_FC * test_charge_fc);
    end

    task automatic sensor_hit(input real charge_fc);
        arrival_ns.push_back($realtime);
        peak_mv.push_back(SENSOR_GAIN_MV_PER_FC * charge_fc);
    endtask

    // ------------------------------------------------------------------------
    // Shaper, depth below the baseline
    // ------------------------------------------------------------------------
    // v(t) = G Q (t/tau) exp(1 - t/tau) for each charge, summed

    real shaper_mv = 0.0;

    function automatic real shaper_at(input real now_ns);
        real total_mv = 0.0;
        real ratio;

        foreach (arrival_ns[index]) begin
            ratio = (now_ns - arrival_ns[index]) / SHAPING_TIME_NS;
            if (ratio > 0.0)
                total_mv += peak_mv[index] * ratio * $exp(1.0 - ratio);
        end
        return total_mv;
    endfunction

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------

    real        depth_mv [1:4] = '{DEPTH1_MV, DEPTH2_MV, DEPTH3_MV, DEPTH4_MV};
    logic [4:1] above = 4'b0000;

    initial hit = 4'b0000;

    // Steps fall halfway between whole nanoseconds, so a hit edge never lands
    // on a clock edge of a bench whose edges sit on whole nanoseconds.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            while (arrival_ns.size() > 0 &&
                   $realtime - arrival_ns[0] > PULSE_LIFE_NS) begin
                arrival_ns.delete(0);
                peak_mv.delete(0);
            end

            shaper_mv = shaper_at($realtime);
            for (int k = 1; k <= 4; k++) begin
                if (!above[k] && shaper_mv > depth_mv[k])
                    above[k] = 1'b1;
                else if (above[k] && shaper_mv < depth_mv[k] - HYSTERESIS_MV)
                    above[k] = 1'b0;
                hit[k] <= #(COMPARATOR_DELAY_NS) above[k];
            end

            #(STEP_NS);
        end
    end

endmodule
