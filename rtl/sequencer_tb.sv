// sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam time HALF = 500;
    localparam time NUDGE = 100;
    localparam time SETTLE = 250;
    localparam int STEPS = 32;

    logic clk;
    logic en;
    logic test;
    logic en_out, rst, mem, sub, ka, smp, dump, tsel;

    sequencer dut (
        .clk(clk), .en(en), .test(test),
        .en_out(en_out), .rst(rst), .mem(mem), .sub(sub),
        .ka(ka), .smp(smp), .dump(dump), .tsel(tsel)
    );

    wire [7:0] outputs = {en_out, rst, mem, sub, ka, smp, dump, tsel};

    int failures = 0;
    int unknown_outputs = 0;
    string case_name = "";
    int case_failures = 0;

    // Reference model state
    logic [7:0] model;
    int rises = 0;
    int step = -1;
    int frame = -1;
    int test_frames = 0;
    bit hold_sub_open = 1'b0;

    // Inputs for the next half step
    logic next_en;
    logic next_test;

    // Edge bookkeeping
    time event_time = 0;
    time mem_open_time = 0;
    int changes [8];

    function automatic string output_name(input int index);
        case (index)
            7: return "EN_OUT";
            6: return "RST";
            5: return "MEM";
            4: return "SUB";
            3: return "KA";
            2: return "SMP";
            1: return "DUMP";
            default: return "TSEL";
        endcase
    endfunction

    // Report a mismatch
    // A mismatch that repeats the previous check's is counted but not printed.
    string last_failure = "";

    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (what == last_failure) return;
        last_failure = what;
        if (failures <= 200)
            $display("  FAIL at %0d ns, frame %0d, h%0d (%s): %s",
                     $time, frame, step, case_name, what);
    endtask

    // Idle row, held while EN is low and until frame 0
    // RST is closed so the integrator stays reset, MEM, SUB, KA and SMP are open,
    // x5 goes to the dump and the detector is connected.
    localparam logic [7:0] IDLE = 8'b0100_0010;

    // Apply the events of the frame table at one step
    task automatic apply_step(input int at);
        case (at)
            0: begin
                if (test) test_frames++;
                else test_frames = 0;
                hold_sub_open = test && (test_frames % 2 == 0);
                model[2] = 1'b0;
                model[4] = 1'b0;
                model[3] = 1'b0;
                model[0] = test;
            end
            1: begin
                model[1] = 1'b0;
                model[5] = 1'b1;
                model[6] = 1'b1;
            end
            9: model[5] = 1'b0;
            10: begin
                model[4] = !hold_sub_open;
                model[3] = 1'b1;
                model[1] = 1'b1;
            end
            11: model[2] = 1'b1;
            12: model[6] = 1'b0;
            default: ;
        endcase
    endtask

    // Advance the model by one clock edge
    // EN passes two flops, so EN_OUT rises on the second rising edge after EN
    // and frame 0 starts on the third.
    task automatic model_edge(input bit rising);
        if (en !== 1'b1) return;
        if (rising) begin
            if (rises < 3) rises++;
            if (rises == 2) model[7] = 1'b1;
            if (step >= 0) step = (step + 1) % STEPS;
            else if (rises == 3) step = 0;
            if (step == 0) frame++;
        end else if (step >= 0) begin
            step++;
        end
        if (step >= 0) apply_step(step);
    endtask

    // Put the model back to reset
    task automatic model_reset();
        model = IDLE;
        rises = 0;
        step = -1;
        frame = -1;
        test_frames = 0;
        hold_sub_open = 1'b0;
    endtask

    // Close one edge's window of output changes
    task automatic close_window();
        for (int index = 0; index < 8; index++) begin
            if (changes[index] > 1)
                fail($sformatf("%s changed %0d times on the event at %0d ns",
                               output_name(index), changes[index], event_time));
            changes[index] = 0;
        end
    endtask

    // Compare the settled outputs with the model
    task automatic check();
        string wrong;
        wrong = "";
        for (int index = 7; index >= 0; index--) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_outputs++;
            if (outputs[index] !== model[index])
                wrong = {wrong, $sformatf(" %s=%b(%b)", output_name(index),
                                          outputs[index], model[index])};
        end
        if (wrong != "") fail({"outputs differ, expected in brackets:", wrong});
        else last_failure = "";
        if (mem === 1'b1 && dump === 1'b1) fail("MEM high while DUMP high");
    endtask

    // Count output changes and time them against the events
    for (genvar index = 0; index < 8; index++) begin : watch
        always @(outputs[index]) begin
            changes[index]++;
            if ($time != event_time)
                fail($sformatf("%s changed between clock edges", output_name(index)));
        end
    end

    // Check the order of the switches
    // MEM must have opened on an earlier edge, because on a shared edge the
    // order of MEM and SUB would rest on the level shifters' delays.
    always @(negedge mem) mem_open_time = $time;

    always @(posedge sub)
        if (mem !== 1'b0 || mem_open_time == $time)
            fail("SUB closed while MEM closed");

    always @(posedge dump)
        if (en === 1'b1 && (mem !== 1'b0 || mem_open_time == $time))
            fail("DUMP rose while MEM closed");

    // Drop or raise EN
    task automatic apply_enable(input logic level);
        if (level === en) return;
        if (level === 1'b0) begin
            close_window();
            event_time = $time;
            en = 1'b0;
            model_reset();
        end else begin
            en = 1'b1;
            rises = 0;
        end
    endtask

    // Run one half step: edge, inputs, settled check
    task automatic half_step();
        close_window();
        event_time = $time;
        clk = ~clk;
        model_edge(clk);
        #NUDGE;
        test = next_test;
        apply_enable(next_en);
        #(SETTLE - NUDGE);
        check();
        #(HALF - SETTLE);
    endtask

    // Run until the given step has just been checked
    task automatic run_to_step(input int target);
        do half_step(); while (step != target);
    endtask

    task automatic run_until(input int target_frame, input int target_step);
        while (frame != target_frame || step != target_step) half_step();
    endtask

    task automatic run_frames(input int count);
        repeat (count * STEPS) half_step();
    endtask

    // Open and close a named case
    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        last_failure = "";
        $display("sequencer_tb: %s", name);
    endtask

    task automatic end_case();
        if (case_failures != 0)
            $display("sequencer_tb: %s, %0d failures", case_name, case_failures);
    endtask

    // Enable from the idle state and run to the end of frame 0's first step
    task automatic start_frames();
        next_en = 1'b1;
        half_step();
        run_to_step(0);
    endtask

    int seed = 7;
    int toggle_step;

    initial begin
        for (int index = 0; index < 8; index++) changes[index] = 0;
        model_reset();
        next_en = 1'b0;
        next_test = 1'b0;

        // Power up with EN low and no clock edge
        // EN is driven low 1 ns in, because Icarus sees no edge in a low level
        // given at time zero.
        begin_case("reset");
        clk = 1'b0;
        test = 1'b0;
        #1;
        event_time = $time;
        en = 1'b0;
        #99;
        check();
        close_window();
        repeat (4) half_step();
        end_case();

        // Release EN between edges and run plain frames
        begin_case("normal frames");
        start_frames();
        run_frames(3);
        run_to_step(STEPS - 2);
        end_case();

        // TEST held for four frames
        begin_case("TEST frames");
        next_test = 1'b1;
        run_frames(4);
        next_test = 1'b0;
        run_frames(1);
        end_case();

        // Leave TEST after an odd count and enter it again
        begin_case("TEST left after three frames and entered again");
        next_test = 1'b1;
        run_frames(3);
        next_test = 1'b0;
        run_frames(1);
        next_test = 1'b1;
        run_frames(3);
        next_test = 1'b0;
        run_frames(1);
        end_case();

        // Leave TEST after an even count and enter it again
        begin_case("TEST left after two frames and entered again");
        next_test = 1'b1;
        run_frames(2);
        next_test = 1'b0;
        run_frames(1);
        next_test = 1'b1;
        run_frames(1);
        next_test = 1'b0;
        run_frames(1);
        end_case();

        // Change TEST at random steps, the frame start included
        begin_case("TEST changed mid-frame");
        for (int count = 0; count < 40; count++) begin
            toggle_step = $unsigned($random(seed)) % STEPS;
            repeat (toggle_step) half_step();
            next_test = $random(seed);
            repeat (STEPS - toggle_step) half_step();
        end
        next_test = 1'b0;
        run_frames(1);
        end_case();

        // Drop EN at every step of a plain and of a TEST frame
        // In TEST the drop falls in frame 1, which holds SUB open, so the next
        // enable must start again from a memory-error frame.
        begin_case("EN dropped at each step");
        for (int level = 0; level < 2; level++) begin
            for (int at = 0; at < STEPS; at++) begin
                next_en = 1'b0;
                repeat (4) half_step();
                next_test = level;
                start_frames();
                if (at == 0) run_until(0, STEPS - 1);
                else run_until(1, at - 1);
                next_en = 1'b0;
                half_step();
            end
        end
        next_en = 1'b0;
        half_step();
        end_case();

        // Drop EN before frame 0
        begin_case("EN dropped before frame 0");
        next_test = 1'b1;
        for (int edges = 0; edges < 3; edges++) begin
            repeat (4) half_step();
            if (clk === 1'b1) half_step();
            next_en = 1'b1;
            half_step();
            repeat (2 * edges) half_step();
            next_en = 1'b0;
            half_step();
        end
        end_case();

        // Enable into TEST and check the first frames
        begin_case("enable into TEST");
        repeat (3) half_step();
        start_frames();
        run_frames(5);
        next_test = 1'b0;
        run_frames(2);
        end_case();

        close_window();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
