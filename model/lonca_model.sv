`timescale 1ns / 1fs

module lonca_model (
    input  logic       clk,
    input  logic       sample,
    input  logic       cal,
    input  logic       comp_en,
    input  logic [8:0] hi,
    input  logic [8:0] lo,
    input  logic [5:0] trim,
    input  real        source_dc_v,
    input  real        source_amplitude_v,
    input  real        source_frequency_hz,
    input  real        source_phase_rad,
    output logic       comp_p,
    output logic       comp_n
);

    localparam real PI = 3.14159265358979323846;
    localparam real CLEAR_DELAY_NS = 1.5;
    localparam real PERIOD_NS = 6.25;
    localparam int SCALARS = 13;
    localparam int SLOTS = SCALARS + 9 + 9 + 64 + 64;

    // sampler
    real gain;
    real offset_v;
    real a2;
    real a3;
    real track_gain;
    real track_delay_s;
    real ktc_v_rms;

    // dac
    real weight_hi_v[0:8];
    real weight_lo_v[0:8];
    real dac_tau_s;
    real dac_settle_s;
    real unit_sigma;

    // comparator and trim
    real threshold_cal0_v[0:63];
    real threshold_cal1_v[0:63];
    real comp_noise_v_rms;
    real undecided_band_v;
    real decision_delay_s;

    bit given[0:SLOTS-1];
    bit noise = 1'b0;
    integer noise_state = 1;
    integer mismatch_state = 2;

    // parameters by name
    function automatic int first_slot(input string name);
        if (name == "gain") return 0;
        if (name == "offset_v") return 1;
        if (name == "a2") return 2;
        if (name == "a3") return 3;
        if (name == "track_delay_s") return 4;
        if (name == "ktc_v_rms") return 5;
        if (name == "dac_tau_s") return 6;
        if (name == "dac_settle_s") return 7;
        if (name == "comp_noise_v_rms") return 8;
        if (name == "undecided_band_v") return 9;
        if (name == "decision_delay_s") return 10;
        if (name == "unit_sigma") return 11;
        if (name == "track_gain") return 12;
        if (name == "weight_hi_v") return SCALARS;
        if (name == "weight_lo_v") return SCALARS + 9;
        if (name == "threshold_cal0_v") return SCALARS + 18;
        if (name == "threshold_cal1_v") return SCALARS + 82;
        return -1;
    endfunction

    function automatic int slot_count(input int first);
        if (first < SCALARS) return 1;
        if (first < SCALARS + 18) return 9;
        return 64;
    endfunction

    task automatic set_parameter(input string name, input int index, input real value);
        int first;
        int slot;

        first = first_slot(name);
        if (first < 0) $fatal(1, "unknown parameter %s", name);
        if (first < SCALARS && index >= 0) $fatal(1, "parameter %s takes no index", name);
        if (first >= SCALARS && (index < 0 || index >= slot_count(first)))
            $fatal(1, "parameter %s needs an index from 0 to %0d", name, slot_count(first) - 1);
        if (value != value) $fatal(1, "parameter %s is not a number", name);

        slot = first + (index < 0 ? 0 : index);
        if (given[slot]) $fatal(1, "parameter %s[%0d] given twice", name, index);
        given[slot] = 1'b1;

        case (first)
            0: gain = value;
            1: offset_v = value;
            2: a2 = value;
            3: a3 = value;
            4: track_delay_s = value;
            5: ktc_v_rms = value;
            6: dac_tau_s = value;
            7: dac_settle_s = value;
            8: comp_noise_v_rms = value;
            9: undecided_band_v = value;
            10: decision_delay_s = value;
            11: unit_sigma = value;
            12: track_gain = value;
            SCALARS: weight_hi_v[index] = value;
            SCALARS + 9: weight_lo_v[index] = value;
            SCALARS + 18: threshold_cal0_v[index] = value;
            default: threshold_cal1_v[index] = value;
        endcase
    endtask

    function automatic string slot_name(input int slot);
        if (slot < SCALARS) begin
            case (slot)
                0: return "gain";
                1: return "offset_v";
                2: return "a2";
                3: return "a3";
                4: return "track_delay_s";
                5: return "ktc_v_rms";
                6: return "dac_tau_s";
                7: return "dac_settle_s";
                8: return "comp_noise_v_rms";
                9: return "undecided_band_v";
                10: return "decision_delay_s";
                11: return "unit_sigma";
                default: return "track_gain";
            endcase
        end
        if (slot < SCALARS + 9) return $sformatf("weight_hi_v[%0d]", slot - SCALARS);
        if (slot < SCALARS + 18) return $sformatf("weight_lo_v[%0d]", slot - SCALARS - 9);
        if (slot < SCALARS + 82) return $sformatf("threshold_cal0_v[%0d]", slot - SCALARS - 18);
        return $sformatf("threshold_cal1_v[%0d]", slot - SCALARS - 82);
    endfunction

    // random draws
    function automatic real normal_noise();
        return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real normal_mismatch();
        return $dist_normal(mismatch_state, 0, 1000000) / 1.0e6;
    endfunction

    // capacitor mismatch
    real error_hi[0:8];
    real error_lo[0:8];

    task automatic draw_mismatch();
        real units;
        real sigma;
        real p_a;
        real p_b;
        real n_a;
        real n_b;

        error_hi[0] = unit_sigma * normal_mismatch();
        error_lo[0] = unit_sigma * normal_mismatch();
        for (int k = 1; k <= 8; k++) begin
            units = 2.0 ** (k - 1);
            sigma = unit_sigma / $sqrt(units);
            p_a = sigma * normal_mismatch();
            p_b = sigma * normal_mismatch();
            n_a = sigma * normal_mismatch();
            n_b = sigma * normal_mismatch();
            error_hi[k] = (p_a + n_b) / 2.0;
            error_lo[k] = (p_b + n_a) / 2.0;
        end
    endtask

    real settle_residue;
    real decision_delay_ns;

    task automatic start(input bit noise_on, input bit mismatch_on, input int seed);
        for (int slot = 0; slot < SLOTS; slot++)
            if (!given[slot]) $fatal(1, "parameter %s missing", slot_name(slot));
        if (dac_tau_s <= 0.0) $fatal(1, "dac_tau_s must be positive");
        if (decision_delay_s < 0.0 || decision_delay_s >= PERIOD_NS * 1.0e-9)
            $fatal(1, "decision_delay_s must lie within one clock period");
        if (ktc_v_rms < 0.0 || comp_noise_v_rms < 0.0 || undecided_band_v < 0.0 || unit_sigma < 0.0)
            $fatal(1, "a noise, band or sigma parameter is negative");

        noise = noise_on;
        noise_state = 2 * seed;
        mismatch_state = 2 * seed + 1;
        for (int k = 0; k <= 8; k++) begin
            error_hi[k] = 0.0;
            error_lo[k] = 0.0;
        end
        if (mismatch_on) draw_mismatch();

        settle_residue = $exp(-dac_settle_s / dac_tau_s);
        decision_delay_ns = decision_delay_s * 1.0e9;
    endtask

    // input source
    function automatic real source_at(input real time_s);
        return source_dc_v + source_amplitude_v * $sin(2.0 * PI * source_frequency_hz * time_s + source_phase_rad);
    endfunction

    // sampler, held at the falling edge of sample
    real held_v = 0.0;
    real tracked_v;
    logic [8:0] settled_hi = 9'd0;
    logic [8:0] settled_lo = 9'd0;

    always @(negedge sample) begin
        tracked_v = track_gain * source_at($realtime * 1.0e-9 - track_delay_s);
        if (cal) held_v = 0.0;
        else held_v = gain * (tracked_v + a2 * tracked_v ** 2 + a3 * tracked_v ** 3) + offset_v;
        if (noise) held_v += ktc_v_rms * normal_noise();
        settled_hi = hi;
        settled_lo = lo;
    end

    // top plates, with the lines that rose since the last comparison still settling
    function automatic real top_difference();
        real sum;
        real share;

        sum = held_v;
        for (int k = 0; k <= 8; k++) begin
            share = settled_hi[k] ? 1.0 : 1.0 - settle_residue;
            if (hi[k]) sum += share * weight_hi_v[k] * (1.0 + error_hi[k]);
            share = settled_lo[k] ? 1.0 : 1.0 - settle_residue;
            if (lo[k]) sum += share * weight_lo_v[k] * (1.0 + error_lo[k]);
        end
        return sum;
    endfunction

    // comparator
    real difference_v;
    int clears = 0;
    int clears_at_compare;

    initial begin
        comp_p = 1'b0;
        comp_n = 1'b0;
    end

    always @(negedge clk) begin
        if (comp_en) begin
            difference_v = top_difference() - (cal ? threshold_cal1_v[trim] : threshold_cal0_v[trim]);
            if (noise) difference_v += comp_noise_v_rms * normal_noise();
            settled_hi = hi;
            settled_lo = lo;
            clears_at_compare = clears;

            // a decision that comes after the hold stage's clear is lost
            if (difference_v >= undecided_band_v || difference_v <= -undecided_band_v) begin
                #(decision_delay_ns);
                if (clears == clears_at_compare) begin
                    if (difference_v > 0.0) comp_p = 1'b1;
                    else comp_n = 1'b1;
                end
            end
        end
    end

    // hold stage clear
    always @(posedge clk) begin
        #(CLEAR_DELAY_NS);
        comp_p = 1'b0;
        comp_n = 1'b0;
        clears += 1;
    end

endmodule
