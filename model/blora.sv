// Real-number model of the BLORA reference, with its parameters read from a fit file.
`timescale 1ns / 1ps

module blora #(
    parameter string FIT = "blora_fit.txt",
    parameter real   STEP_NS = 1000.0,  // update interval of the settling state
    parameter real   VDD_ON = 2.0       // below this supply the reference is off
) (
    input  real        vdd,
    input  real        temp,            // degrees C
    input  logic       en,
    input  logic       mode,            // 1 = low power
    input  logic [5:0] trim,            // thermometer code, one trim unit a line
    output real        vref
);

    localparam real K_Q = 8.617333262e-5;
    localparam real T0 = 300.15;

    // FITTED PARAMETERS
    real unit_poly [0:1][0:5];          // ln of the unit current against x = (T - T0)/T0
    real unit_supply [0:1];             // d ln(unit)/d VDD
    real vdd_fit;                       // supply of the fit
    real q1_eg, q1_nf, q1_ln_is0, q1_xti;
    real trim_poly [0:1][0:3];          // one trim unit's current in units, against T - 27 C
    real pair_poly [0:1][0:3];          // the three series pairs on F5 together, in units
    real stage_ln [0:1][1:5];           // coefficient of UT ln(1 + r)
    real stage_up [0:1][1:5];           // coefficient of UT ln(units into the up device)
    real stage_body [0:1][1:5];         // coefficient of the stage's source voltage
    real stage_current [0:1][1:5];      // coefficient of UT ln(I_unit/100 nA)
    real stage_poly [0:1][1:5][0:3];    // departure against T - 27 C
    real offset_poly [0:1][0:3];        // buffer offset against T - 27 C
    real offset_supply [0:1];
    real start_delay_ns, start_tau_ns;
    real mode_tau_ns [0:1];             // settling into each mode

    // SIZE RATIOS AND UNIT COUNTS
    // S_up/S_down of each stage as drawn, and the mirror units into each node at a level (0 to 6)
    function automatic real size_ratio(input int stage);
        case (stage)
            1, 2: return (256.0 / 0.5) / (160.0 / 4.0);
            3: return (292.0 / 1.0) / (96.0 / 4.0);
            4: return (328.0 / 1.0) / (96.0 / 4.0);
            default: return (328.0 / 1.0) / (48.0 / 4.0);
        endcase
    endfunction

    function automatic real up_units(input int stage, input logic low, input int trimmed,
                                     input real trim_unit, input real pair_units);
        case (stage)
            1, 2: return 4.0;
            3: return 3.0 + trimmed * trim_unit;
            4: return low ? 2.0 : 4.0;
            default: return low ? 2.0 : 8.0 + pair_units;
        endcase
    endfunction

    // Units through the down device: its own up units, every feed above it and the off trim
    // units, which return into S2.
    function automatic real down_units(input int stage, input int trimmed, input real trim_unit,
                                       input real pair_units);
        case (stage)
            1: return 35.0 + 6.0 * trim_unit + pair_units;
            2: return 31.0 + 6.0 * trim_unit + pair_units;
            3: return 27.0 + trimmed * trim_unit + pair_units;
            4: return 24.0 + pair_units;
            default: return 20.0 + pair_units;
        endcase
    endfunction

    // STATIC LEVEL
    function automatic real unit_current(input logic low, input real kelvin, input real supply);
        real x, ln_unit;
        x = (kelvin - T0) / T0;
        ln_unit = 0.0;
        for (int i = 5; i >= 0; i--) ln_unit = ln_unit * x + unit_poly[low][i];
        return $exp(ln_unit + unit_supply[low] * (supply - vdd_fit));
    endfunction

    function automatic real veb(input real kelvin, input real current);
        real ut;
        ut = K_Q * kelvin;
        return q1_nf * ut * ($ln(current) - q1_ln_is0) - q1_xti * ut * $ln(kelvin / T0)
            + q1_eg * (1.0 - kelvin / T0);
    endfunction

    function automatic real level(input real supply, input real celsius, input logic low,
                                  input logic [5:0] code);
        real kelvin, ut, unit, source, stage_v, r, dt, core, trim_unit, pair_units, up;
        int trimmed;
        kelvin = celsius + 273.15;
        ut = K_Q * kelvin;
        dt = celsius - 27.0;
        trimmed = $countones(code);
        trim_unit = trim_poly[low][0] + dt * (trim_poly[low][1] + dt * (trim_poly[low][2]
            + dt * trim_poly[low][3]));
        pair_units = pair_poly[low][0] + dt * (pair_poly[low][1] + dt * (pair_poly[low][2]
            + dt * pair_poly[low][3]));
        unit = unit_current(low, kelvin, supply);
        core = veb(kelvin, down_units(1, trimmed, trim_unit, pair_units) * unit);
        source = 0.0;
        for (int k = 1; k <= 5; k++) begin
            up = up_units(k, low, trimmed, trim_unit, pair_units);
            r = size_ratio(k) * down_units(k, trimmed, trim_unit, pair_units) / up;
            stage_v = stage_ln[low][k] * ut * $ln(1.0 + r)
                + stage_up[low][k] * ut * $ln(up)
                + stage_body[low][k] * source
                + stage_current[low][k] * ut * $ln(unit / 100e-9)
                + stage_poly[low][k][0] + dt * (stage_poly[low][k][1]
                + dt * (stage_poly[low][k][2] + dt * stage_poly[low][k][3]));
            source += stage_v;
        end
        core += source;
        return core + offset_poly[low][0] + dt * (offset_poly[low][1] + dt * (offset_poly[low][2]
            + dt * offset_poly[low][3])) + offset_supply[low] * (supply - vdd_fit);
    endfunction

    // FIT FILE
    // One group a line: a name, its mode and stage where it has them, then the values. Values
    // are read one at a time, because Icarus cannot scan into an indexed array element.
    real values [0:8];
    reg [8*16-1:0] name;
    event loaded;

    task automatic read_values(input int fd, input int count);
        real value;
        for (int i = 0; i < count; i++) begin
            if ($fscanf(fd, "%f", value) != 1) $fatal(1, "blora: short %0s line in %0s", name, FIT);
            values[i] = value;
        end
    endtask

    initial begin
        int fd, low, stage;
        fd = $fopen(FIT, "r");
        if (fd == 0) $fatal(1, "blora: no fit file %s", FIT);
        while ($fscanf(fd, "%s", name) == 1) begin
            case (name)
                "unit": begin
                    if ($fscanf(fd, "%d", low) != 1) $fatal(1, "blora: no mode on a unit line");
                    read_values(fd, 7);
                    for (int i = 0; i <= 5; i++) unit_poly[low][i] = values[i];
                    unit_supply[low] = values[6];
                end
                "vdd_fit": begin
                    read_values(fd, 1);
                    vdd_fit = values[0];
                end
                "q1": begin
                    read_values(fd, 4);
                    q1_eg = values[0];
                    q1_nf = values[1];
                    q1_ln_is0 = values[2];
                    q1_xti = values[3];
                end
                "stage": begin
                    if ($fscanf(fd, "%d %d", low, stage) != 2) $fatal(1, "blora: no mode on a stage line");
                    read_values(fd, 8);
                    stage_ln[low][stage] = values[0];
                    stage_up[low][stage] = values[1];
                    stage_body[low][stage] = values[2];
                    stage_current[low][stage] = values[3];
                    for (int i = 0; i <= 3; i++) stage_poly[low][stage][i] = values[4 + i];
                end
                "share": begin
                    if ($fscanf(fd, "%d", low) != 1) $fatal(1, "blora: no mode on a share line");
                    read_values(fd, 8);
                    for (int i = 0; i <= 3; i++) begin
                        trim_poly[low][i] = values[i];
                        pair_poly[low][i] = values[4 + i];
                    end
                end
                "offset": begin
                    if ($fscanf(fd, "%d", low) != 1) $fatal(1, "blora: no mode on an offset line");
                    read_values(fd, 5);
                    for (int i = 0; i <= 3; i++) offset_poly[low][i] = values[i];
                    offset_supply[low] = values[4];
                end
                "start": begin
                    read_values(fd, 2);
                    start_delay_ns = values[0];
                    start_tau_ns = values[1];
                end
                "mode_tau": begin
                    read_values(fd, 2);
                    mode_tau_ns[0] = values[0];
                    mode_tau_ns[1] = values[1];
                end
                default: $fatal(1, "blora: unknown line %0s in %0s", name, FIT);
            endcase
        end
        $fclose(fd);
        -> loaded;
    end

    // SETTLING
    // Off, VREF is pulled to VSS. After EN rises (or the supply returns) it stays low for the
    // start-up delay, then settles with the start-up time constant; after a MODE change it
    // settles with the time constant of the new mode.
    real target, tau_ns, on_at;
    logic running = 1'b0;
    logic last_mode = 1'b0;

    initial vref = 0.0;

    // the static level follows the inputs; the settling state below follows the level
    always @(vdd, temp, mode, trim, loaded) target = level(vdd, temp, mode, trim);

    always #(STEP_NS) begin
        if (!en || vdd < VDD_ON) begin
            running = 1'b0;
            vref = 0.0;
        end else begin
            if (!running) begin
                running = 1'b1;
                on_at = $realtime;
                tau_ns = start_tau_ns;
                last_mode = mode;
            end
            if (mode !== last_mode) begin
                tau_ns = mode_tau_ns[mode];
                last_mode = mode;
            end
            if ($realtime - on_at >= start_delay_ns)
                vref = vref + (target - vref) * (1.0 - $exp(-STEP_NS / tau_ns));
        end
    end

endmodule
