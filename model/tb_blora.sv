// Testbench of the BLORA model: VREF over temperature, supply, level and mode, and its settling.
`timescale 1ns / 1ps

module tb_blora;

    real vdd, temp, vref;
    logic en, mode;
    logic [5:0] trim;

    blora dut (.vdd(vdd), .temp(temp), .en(en), .mode(mode), .trim(trim), .vref(vref));

    real corner_vdd, corner_temp, final_v, band;
    real supplies [0:3] = '{2.7, 3.3, 4.4, 5.5};
    real temps [0:12] = '{-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0};
    int grid;

    function automatic logic [5:0] code(input int level);
        return (6'b1 << level) - 6'b1;
    endfunction

    // one static point: set, wait for the settling to end, print
    task automatic point(input string tag, input real supply, input real celsius, input logic low,
                         input int level);
        vdd = supply;
        temp = celsius;
        mode = low;
        trim = code(level);
        #1_000_000;
        $display("%s %0d %0d %.3f %.2f %.9f", tag, low, level, supply, celsius, vref);
    endtask

    // time from EN, or from a MODE change, until VREF stays inside its band
    task automatic settle(input string tag, input real from_ns, input real final_level);
        real last_out;
        last_out = from_ns;
        repeat (2000) begin
            #1000;
            if (vref < final_level * (1.0 - band) || vref > final_level * (1.0 + band))
                last_out = $realtime;
        end
        $display("%s %.3f", tag, (last_out - from_ns) / 1000.0);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", corner_vdd)) $fatal(1, "tb_blora: +vdd= missing");
        if (!$value$plusargs("temp=%f", corner_temp)) $fatal(1, "tb_blora: +temp= missing");
        if (!$value$plusargs("grid=%d", grid)) grid = 0;
        band = 0.005;

        // START-UP AND MODE CHANGE
        en = 1'b0;
        vdd = corner_vdd;
        temp = corner_temp;
        mode = 1'b0;
        trim = code(3);
        #20_000;
        en = 1'b1;
        #3_000_000;
        final_v = vref;
        en = 1'b0;
        #20_000;
        en = 1'b1;
        settle("start_settle_us", $realtime, final_v);
        #1_000_000;
        mode = 1'b1;
        #3_000_000;
        final_v = vref;
        mode = 1'b0;
        #3_000_000;
        mode = 1'b1;
        settle("mode_settle_us", $realtime, final_v);

        // TEMPERATURE SWEEPS
        for (int low = 0; low <= 1; low++)
            for (int level = 0; level <= 6; level++)
                foreach (temps[i])
                    point("model", corner_vdd, temps[i], low, level);

        // GRID
        if (grid)
            foreach (supplies[s])
                for (int low = 0; low <= 1; low++)
                    for (int level = 0; level <= 6; level++) begin
                        for (real celsius = -40.0; celsius <= 125.0; celsius += 5.0)
                            point("grid", supplies[s], celsius, low, level);
                        point("grid", supplies[s], 27.0, low, level);  // reference of the box TC
                    end
        $finish;
    end

endmodule
