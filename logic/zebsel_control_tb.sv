`timescale 1ps/1ps

// zebsel control logic testbench

module zebsel_control_tb;

    localparam int HALF_PERIOD = 2083;
    localparam int SEGMENTS = 10;
    localparam int FORCED_STATES = 8;
    localparam int CONVERSIONS_PER_SEGMENT = 400;
    localparam int RECOVERY_CYCLES = 3;
    localparam int ORDER_CYCLES = 12;
    localparam int MESSAGE_LIMIT = 20;

    // Release takes two synchroniser edges, and the edges that end the first
    // A, its B and C and the next A and B follow. The first code is therefore
    // loaded on the seventh rising edge after release.
    localparam int FIRST_DRDY_EDGE = 7;

    // Comparator decisions arrive within the windows of the logic's constraints,
    // which the bench takes as plusargs in ps after the strobe's edge.
    int coarse_arrival_min;
    int coarse_arrival_max;
    int fine_arrival_min;
    int fine_arrival_max;

    typedef enum logic [1:0] {PHASE_A, PHASE_B, PHASE_C} phase_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       c0 = 1'bx;
    logic       c1 = 1'bx;
    logic       c2 = 1'bx;
    logic       f0 = 1'bx;
    logic       f1 = 1'bx;
    logic       f2 = 1'bx;
    wire        sample;
    wire        cstrobe;
    wire        fstrobe;
    wire  [3:0] dout;
    wire        drdy;

    zebsel_control dut (
        .clk(clk), .rst_n(rst_n),
        .c0(c0), .c1(c1), .c2(c2),
        .f0(f0), .f1(f1), .f2(f2),
        .sample(sample), .cstrobe(cstrobe), .fstrobe(fstrobe),
        .dout(dout), .drdy(drdy)
    );

    // results
    int failures = 0;
    int unknown_outputs = 0;
    int messages = 0;
    int seed = 1917;

    // reference model
    bit         model_enabled = 1'b0;
    bit         second_half = 1'b0;
    phase_t     model_phase = PHASE_A;
    bit         code_pending = 1'b0;
    logic [3:0] pending_code;
    int         pending_combo;
    logic [3:0] expected_dout = 4'd0;
    logic       expected_drdy = 1'b0;
    int         conversions_finished = 0;
    int         loads_expected = 0;
    int         combo_loads [0:63];
    phase_t     observed_previous = PHASE_A;
    bit         order_known = 1'b0;

    // comparator model
    int         reset_epoch = 0;
    int         draws = 0;
    logic [2:0] coarse_decision;
    logic [2:0] fine_decision;
    logic [2:0] next_fine;
    logic [2:0] first_coarse;
    logic [2:0] first_fine;
    int         coarse_strobes = 0;
    int         fine_strobes = 0;

    // reset and output monitors
    bit         reset_seen = 1'b0;
    bit         strobes_defined = 1'b0;
    bit         forcing = 1'b0;
    int         edges_since_release = 0;
    bit         first_drdy_seen = 1'b0;
    int         first_drdy_edge;
    logic [3:0] first_drdy_code;
    int         first_codes_checked = 0;
    int         drdy_pulses = 0;
    time        drdy_rise = 0;
    time        last_dout_change = 0;
    int         states_recovered = 0;

    int release_offsets [0:SEGMENTS-1];
    int assert_offsets [0:SEGMENTS-1];

    task automatic fail(input string what);
        failures++;
        messages++;
        if (messages <= MESSAGE_LIMIT)
            $display("logic bench: mismatch at %0t ps: %s", $time, what);
    endtask

    task automatic count_unknown(input string name, input logic value, input string where);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            messages++;
            if (messages <= MESSAGE_LIMIT)
                $display("logic bench: %s is %b at %0t ps, %s", name, value, $time, where);
        end
    endtask

    // The middle comparator picks the half and the outer comparator of that
    // half picks the quarter. The fine comparators split the quarter alike.
    function automatic logic [3:0] reference_code(input logic [2:0] coarse, input logic [2:0] fine);
        int quarter;
        int step;
        quarter = coarse[1] ? (coarse[2] ? 3 : 2) : (coarse[0] ? 1 : 0);
        step = fine[1] ? (fine[2] ? 3 : 2) : (fine[0] ? 1 : 0);
        return 4'(4 * quarter + step);
    endfunction

    // {sample, cstrobe, fstrobe} in each half of each phase
    function automatic logic [2:0] expected_phases(input phase_t phase, input bit in_second_half);
        case (phase)
            PHASE_A: return 3'b100;
            PHASE_B: return in_second_half ? 3'b010 : 3'b000;
            default: return in_second_half ? 3'b011 : 3'b010;
        endcase
    endfunction

    function automatic phase_t successor(input phase_t phase);
        case (phase)
            PHASE_A: return PHASE_B;
            PHASE_B: return PHASE_C;
            default: return PHASE_A;
        endcase
    endfunction

    function automatic phase_t observed_phase;
        if (sample === 1'b1)
            return PHASE_A;
        if (cstrobe === 1'b1)
            return PHASE_C;
        return PHASE_B;
    endfunction

    // step the model on a rising edge
    task automatic model_rising_edge;
        if (model_enabled && rst_n === 1'b1 && edges_since_release > 2) begin
            expected_drdy = 1'b0;
            case (model_phase)
                PHASE_A:
                    model_phase = PHASE_B;
                PHASE_B: begin
                    if (code_pending) begin
                        expected_dout = pending_code;
                        expected_drdy = 1'b1;
                        combo_loads[pending_combo]++;
                        loads_expected++;
                        code_pending = 1'b0;
                    end
                    model_phase = PHASE_C;
                end
                default: begin
                    conversions_finished++;
                    if (coarse_strobes != conversions_finished || fine_strobes != conversions_finished)
                        fail($sformatf("conversion %0d after release saw %0d coarse and %0d fine strobes",
                                       conversions_finished, coarse_strobes, fine_strobes));
                    pending_combo = {coarse_decision, fine_decision};
                    pending_code = reference_code(coarse_decision, fine_decision);
                    code_pending = 1'b1;
                    model_phase = PHASE_A;
                end
            endcase
        end
    endtask

    // compare outputs with the model
    task automatic check_outputs(input string where);
        logic [2:0] phases;
        logic [2:0] expected;

        if (strobes_defined) begin
            count_unknown("sample", sample, where);
            count_unknown("cstrobe", cstrobe, where);
            count_unknown("fstrobe", fstrobe, where);
        end
        if (reset_seen) begin
            for (int bit_index = 3; bit_index >= 0; bit_index--)
                count_unknown($sformatf("dout[%0d]", bit_index), dout[bit_index], where);
            count_unknown("drdy", drdy, where);
        end

        if (reset_seen && !forcing) begin
            if (sample === 1'b1 && (cstrobe === 1'b1 || fstrobe === 1'b1))
                fail($sformatf("sample overlaps a strobe %s", where));
            if (fstrobe === 1'b1 && cstrobe !== 1'b1)
                fail($sformatf("fstrobe high without cstrobe %s", where));
        end

        if (model_enabled) begin
            phases = {sample, cstrobe, fstrobe};
            expected = expected_phases(model_phase, second_half);
            if (phases !== expected)
                fail($sformatf("{sample, cstrobe, fstrobe} = %b, expected %b in phase %s %s",
                               phases, expected, model_phase.name(), where));
            if (dout !== expected_dout)
                fail($sformatf("dout = %b, expected %b %s", dout, expected_dout, where));
            if (drdy !== expected_drdy)
                fail($sformatf("drdy = %b, expected %b %s", drdy, expected_drdy, where));
        end
    endtask

    // check the phase order after a rising edge
    task automatic check_order;
        phase_t observed;
        observed = observed_phase();
        if (model_enabled && order_known && edges_since_release > 2 && observed != successor(observed_previous))
            fail($sformatf("phase %s follows phase %s", observed.name(), observed_previous.name()));
        observed_previous = observed;
        order_known = model_enabled && rst_n === 1'b1 && edges_since_release >= 2;
    endtask

    // clock with sampled checks
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            second_half = 1'b0;
            if (rst_n === 1'b1)
                edges_since_release++;
            if (reset_seen && edges_since_release >= 2)
                strobes_defined = 1'b1;
            model_rising_edge();
            #1;
            check_outputs("after a rising edge");
            check_order();
            #(HALF_PERIOD - 2);
            check_outputs("before a falling edge");
            #1;
            clk = 1'b0;
            second_half = 1'b1;
            #1;
            check_outputs("after a falling edge");
            #(HALF_PERIOD - 2);
            check_outputs("before a rising edge");
            #1;
        end
    end

    // reset the model and the comparators
    always @(negedge rst_n) begin
        model_enabled = 1'b1;
        reset_seen = 1'b1;
        model_phase = PHASE_A;
        code_pending = 1'b0;
        expected_dout = 4'd0;
        expected_drdy = 1'b0;
        conversions_finished = 0;
        edges_since_release = 0;
        order_known = 1'b0;
        first_drdy_seen = 1'b0;
        reset_epoch++;
        coarse_strobes = 0;
        fine_strobes = 0;
        {c2, c1, c0} = 3'bxxx;
        {f2, f1, f0} = 3'bxxx;
    end

    // Walk all 64 c/f combinations first, in a scrambled order, then draw
    // them at random.
    always @(posedge cstrobe) begin : coarse_comparators
        int combo;
        int epoch;
        int delay;
        if (draws < 64)
            combo = (draws * 37) % 64;
        else
            combo = $unsigned($random(seed)) % 64;
        draws++;
        coarse_decision = combo[5:3];
        next_fine = combo[2:0];
        coarse_strobes++;
        if (coarse_strobes == 1)
            first_coarse = coarse_decision;
        epoch = reset_epoch;
        delay = coarse_arrival_min + $unsigned($random(seed)) % (coarse_arrival_max - coarse_arrival_min + 1);
        #delay;
        if (epoch == reset_epoch)
            {c2, c1, c0} = coarse_decision;
    end

    always @(posedge fstrobe) begin : fine_comparators
        int epoch;
        int delay;
        fine_decision = next_fine;
        fine_strobes++;
        if (fine_strobes == 1)
            first_fine = fine_decision;
        epoch = reset_epoch;
        delay = fine_arrival_min + $unsigned($random(seed)) % (fine_arrival_max - fine_arrival_min + 1);
        #delay;
        if (epoch == reset_epoch)
            {f2, f1, f0} = fine_decision;
    end

    // record the first code after release
    always @(posedge drdy) begin
        drdy_rise = $time;
        if (model_enabled)
            drdy_pulses++;
        if (!first_drdy_seen) begin
            first_drdy_seen = 1'b1;
            first_drdy_edge = edges_since_release;
            #1;
            first_drdy_code = dout;
        end
    end

    // check drdy width and dout hold
    always @(dout)
        last_dout_change = $time;

    // Wait 1 ps before reading the last dout change, because a change on the
    // edge that ends drdy may come after this block in the same time step.
    always @(negedge drdy) begin : drdy_pulse
        time fall;
        fall = $time;
        if (rst_n === 1'b1) begin
            if (fall - drdy_rise != 2 * HALF_PERIOD)
                fail($sformatf("drdy high for %0t ps", fall - drdy_rise));
            #1;
            if (last_dout_change > drdy_rise && last_dout_change <= fall)
                fail($sformatf("dout changed at %0t ps while drdy was high", last_dout_change));
        end
    end

    // check the first code after release
    task automatic check_first_code;
        logic [3:0] expected;
        repeat (FIRST_DRDY_EDGE + 2)
            @(posedge clk);
        #2;
        first_codes_checked++;
        if (!first_drdy_seen) begin
            fail("no drdy after reset release");
        end else begin
            expected = reference_code(first_coarse, first_fine);
            if (first_drdy_edge != FIRST_DRDY_EDGE)
                fail($sformatf("first drdy on rising edge %0d after release, expected %0d",
                               first_drdy_edge, FIRST_DRDY_EDGE));
            if (first_drdy_code !== expected)
                fail($sformatf("first code after release %b, expected %b", first_drdy_code, expected));
        end
    endtask

    // force a sequencer state and watch it recover
    // Force just after a falling edge, so that the state holds for half a
    // cycle before the next rising edge steps it.
    task automatic force_state(input logic [2:0] state);
        logic [2:0] held;
        logic [2:0] current;
        logic [2:0] previous;
        logic [2:0] phases;
        int recovered_at;

        @(negedge clk);
        #500;
        $display("logic bench: forcing {phase_a, phase_b, phase_c} = %b", state);
        model_enabled = 1'b0;
        forcing = 1'b1;
        if (state[2]) force dut.phase_a = 1'b1; else force dut.phase_a = 1'b0;
        if (state[1]) force dut.phase_b = 1'b1; else force dut.phase_b = 1'b0;
        if (state[0]) force dut.phase_c = 1'b1; else force dut.phase_c = 1'b0;
        #1;
        release dut.phase_a;
        release dut.phase_b;
        release dut.phase_c;
        held = {dut.phase_a, dut.phase_b, dut.phase_c};
        if (held !== state)
            fail($sformatf("forced state %b reads back as %b", state, held));

        recovered_at = 0;
        for (int cycle = 1; cycle <= RECOVERY_CYCLES && recovered_at == 0; cycle++) begin
            @(posedge clk);
            #1;
            current = {dut.phase_a, dut.phase_b, dut.phase_c};
            if (current === 3'b100 || current === 3'b010 || current === 3'b001)
                recovered_at = cycle;
        end

        if (recovered_at == 0) begin
            fail($sformatf("state %b not one-hot within %0d cycles, reads %b", state, RECOVERY_CYCLES, current));
        end else begin
            states_recovered++;

            // check order and strobes after one settling cycle
            previous = current;
            repeat (ORDER_CYCLES) begin
                @(posedge clk);
                #1;
                current = {dut.phase_a, dut.phase_b, dut.phase_c};
                if (current !== {previous[0], previous[2], previous[1]})
                    fail($sformatf("after forced state %b, state %b follows %b", state, current, previous));
                phases = {sample, cstrobe, fstrobe};
                if (phases !== expected_phases(phase_of(current), 1'b0))
                    fail($sformatf("after forced state %b, {sample, cstrobe, fstrobe} = %b in state %b, first half",
                                   state, phases, current));
                @(negedge clk);
                #1;
                phases = {sample, cstrobe, fstrobe};
                if (phases !== expected_phases(phase_of(current), 1'b1))
                    fail($sformatf("after forced state %b, {sample, cstrobe, fstrobe} = %b in state %b, second half",
                                   state, phases, current));
                previous = current;
            end
        end
        forcing = 1'b0;
    endtask

    function automatic phase_t phase_of(input logic [2:0] state);
        if (state[2])
            return PHASE_A;
        if (state[1])
            return PHASE_B;
        return PHASE_C;
    endfunction

    // run the segments
    // Every segment asserts rst_n, releases it at its own offset to the
    // rising edge and runs its conversions. The first eight end with a
    // forced sequencer state, which the next reset clears.
    initial begin
        if (!$value$plusargs("coarse_arrival_min_ps=%d", coarse_arrival_min)
                || !$value$plusargs("coarse_arrival_max_ps=%d", coarse_arrival_max)
                || !$value$plusargs("fine_arrival_min_ps=%d", fine_arrival_min)
                || !$value$plusargs("fine_arrival_max_ps=%d", fine_arrival_max)
                || coarse_arrival_max < coarse_arrival_min || fine_arrival_max < fine_arrival_min) begin
            $display("logic bench: the four arrival window ends must be given in ps, no minimum above its maximum");
            $finish;
        end
        release_offsets = '{1, 7, 350, 1041, 2082, 2083, 2084, 2700, 3500, 4165};
        assert_offsets = '{0, 911, 1500, 2085, 2500, 3100, 3900, 500, 1999, 4000};
        for (int combo = 0; combo < 64; combo++)
            combo_loads[combo] = 0;

        #100;
        rst_n = 1'b0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            if (segment > 0) begin
                @(posedge clk);
                #(assert_offsets[segment]);
                rst_n = 1'b0;
                #3;
                check_outputs("after reset assertion");
            end
            repeat (2 + segment % 3)
                @(posedge clk);
            #(release_offsets[segment]);
            rst_n = 1'b1;
            $display("logic bench: segment %0d, rst_n released %0d ps after a rising edge",
                     segment, release_offsets[segment]);

            check_first_code();
            repeat (3 * CONVERSIONS_PER_SEGMENT)
                @(posedge clk);
            if (segment < FORCED_STATES)
                force_state(3'(segment));
        end

        // check coverage and counts
        for (int combo = 0; combo < 64; combo++)
            if (combo_loads[combo] == 0)
                fail($sformatf("c = %b, f = %b never reached dout", combo[5:3], combo[2:0]));
        if (drdy_pulses != loads_expected)
            fail($sformatf("%0d drdy pulses for %0d conversions", drdy_pulses, loads_expected));

        $display("logic bench: %0d conversions checked, %0d first codes, %0d forced states recovered",
                 loads_expected, first_codes_checked, states_recovered);
        $display("result failures = %0d", failures);
        $display("result unknown_outputs = %0d", unknown_outputs);
        $display("logic bench: end");
        $finish;
    end

endmodule
