`timescale 1ns/1ps

module vco_seq_reset_tb;

    localparam int N = 8;
    localparam realtime PERIOD = 31.25;
    localparam int TRIALS = 8;
    localparam int MIN_SAMPLES = TRIALS * 2 * (3 + N);

    logic PD = 1'bx;
    logic CLK = 1'b0;
    logic READY;

    int seeds [TRIALS] = '{11, 23, 37, 41, 59, 67, 73, 97};
    realtime released_at;
    bit risen;
    int samples = 0;
    int unknowns = 0;
    int errors = 0;

    int seed;
    logic [$bits(dut.sync)-1:0] sync_state;
    logic [$bits(dut.count)-1:0] count_state;
    logic ready_state;
    logic enable_state;

    vco_seq #(.N(N)) dut (
        .PD(PD),
        .CLK(CLK),
        .READY(READY)
    );

    always #(PERIOD / 2) CLK = !CLK;

    // two samples a period, a quarter period after each edge
    always @(CLK) begin
        #(PERIOD / 4);
        sample();
    end

    task automatic sample();
        realtime elapsed;
        logic expected;

        if (PD !== 1'b0 && PD !== 1'b1) return;
        samples++;
        if (READY !== 1'b0 && READY !== 1'b1) begin
            unknowns++;
            return;
        end

        if (PD) begin
            if (READY) errors++;
            return;
        end

        elapsed = $realtime - released_at;
        if (elapsed < (2 + N) * PERIOD) expected = 1'b0;
        else if (elapsed >= (3 + N) * PERIOD) expected = 1'b1;
        else expected = risen ? 1'b1 : READY;
        if (READY !== expected) errors++;
        if (READY) risen = 1'b1;
    endtask

    function automatic logic random_bit();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // every register and the clock-gate latch of vco_seq get 0, 1 or x from the seed
    task deposit();
        foreach (sync_state[i]) sync_state[i] = random_bit();
        foreach (count_state[i]) count_state[i] = random_bit();
        ready_state = random_bit();
        enable_state = random_bit();

        force dut.sync = sync_state;
        force dut.count = count_state;
        force dut.READY = ready_state;
        force dut.enable = enable_state;
        #0.001;
        release dut.sync;
        release dut.count;
        release dut.READY;
        release dut.enable;
    endtask

    function automatic realtime random_phase();
        realtime offset;

        // stay 1 ns clear of both clock edges
        offset = 1.0 + ($unsigned($random(seed)) % 1300) / 100.0;
        if ($random(seed) & 1) offset += PERIOD / 2;
        return offset;
    endfunction

    task automatic trial(int trial_seed);
        seed = trial_seed;

        // supply off: PD undefined, registers in a seeded state
        PD = 1'bx;
        deposit();
        #1 PD = 1'b1;
        risen = 1'b0;

        repeat (4) @(posedge CLK);
        #(random_phase());
        PD = 1'b0;
        released_at = $realtime;

        repeat (3 + N + 3) @(posedge CLK);
        #(random_phase());
        PD = 1'b1;
        #0.01 sample();

        repeat (2) @(posedge CLK);
    endtask

    initial begin
        foreach (seeds[i]) trial(seeds[i]);

        if (samples < MIN_SAMPLES) $fatal(1, "only %0d samples taken", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_errors = %0d", errors);
        $finish(0);
    end

endmodule
