// sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam time HALF = 500;
    localparam time SETTLE = 250;

    logic clk;
    logic en;
    logic test;
    logic en_out, rst, mem, sub, ka, smp, dump, tsel;

    int failures = 0;
    int unknown_outputs = 0;
    int rises_since_enable = 0;
    int step = -1;
    bit first_frame = 1'b0;
    bit frame_test = 1'b0;
    bit frame_skip = 1'b0;
    bit parity = 1'b0;
    int frames = 0;
    int rst_changes = 0;
    int smp_changes = 0;

    sequencer dut (
        .clk(clk), .en(en), .test(test),
        .en_out(en_out), .rst(rst), .mem(mem), .sub(sub),
        .ka(ka), .smp(smp), .dump(dump), .tsel(tsel)
    );

    // Report a mismatch
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("  FAIL at %0d ns, step %0d: %s", $time, step, what);
    endtask

    // Expected outputs {en_out rst mem sub ka smp dump tsel}
    function automatic logic [7:0] expected();
        logic [7:0] row;
        if (!en)
            return 8'b0100_0010;
        if (step < 0)
            return {rises_since_enable >= 2, 7'b100_0010};
        row[7] = 1'b1;
        row[6] = (step >= 1 && step < 12) || (first_frame && step == 0);
        row[5] = step >= 1 && step < 9;
        row[4] = step >= 10 && !frame_skip;
        row[3] = step >= 10;
        row[2] = step >= 11;
        row[1] = step >= 10 || step == 0;
        row[0] = frame_test;
        return row;
    endfunction

    // Compare every output with the frame table
    task automatic check();
        logic [7:0] actual;
        logic [7:0] want;
        actual = {en_out, rst, mem, sub, ka, smp, dump, tsel};
        want = expected();
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (actual[bit_index] !== 1'b0 && actual[bit_index] !== 1'b1)
                unknown_outputs++;
        if (actual !== want)
            fail($sformatf("outputs %b, expected %b", actual, want));
        if (mem && dump)
            fail("MEM high while DUMP high");
        if (rst_changes > 1 || smp_changes > 1)
            fail($sformatf("RST changed %0d times, SMP %0d times in one half step",
                           rst_changes, smp_changes));
        rst_changes = 0;
        smp_changes = 0;
    endtask

    // Advance the model by one clock edge
    task automatic edge_model(input bit rising);
        if (!en) return;
        if (rising) begin
            rises_since_enable++;
            if (rises_since_enable == 3) begin
                step = 0;
                first_frame = 1'b1;
            end else if (step >= 0) begin
                step = (step + 1) % 32;
                if (step == 0) first_frame = 1'b0;
            end
            if (step == 0) begin
                frames++;
                frame_test = test;
                frame_skip = test && parity;
                parity = parity ^ test;
            end
        end else if (step >= 0) begin
            step++;
        end
    endtask

    // Toggle the clock and check after settling
    task automatic half_step();
        clk = ~clk;
        edge_model(clk);
        #SETTLE;
        check();
        #(HALF - SETTLE);
    endtask

    task automatic run_frames(input int count);
        repeat (32 * count) half_step();
    endtask

    // Drop EN and clear the model
    task automatic disable_channel();
        en = 1'b0;
        rises_since_enable = 0;
        step = -1;
        parity = 1'b0;
        frame_test = 1'b0;
        frame_skip = 1'b0;
        #1;
        check();
    endtask

    // Count changes of the two-edge outputs
    always @(rst) rst_changes++;
    always @(smp) smp_changes++;

    // Check the order of the switches
    // MEM closes and DUMP falls on the same h1 edge, so the settled check in
    // check() is the one that holds them apart.
    always @(posedge sub)
        if (mem !== 1'b0) fail("SUB closed while MEM closed");
    always @(posedge dump)
        if (en && mem !== 1'b0) fail("DUMP rose while MEM closed");

    initial begin
        $display("sequencer_tb: reset");
        clk = 1'b0;
        en = 1'b0;
        test = 1'b0;
        #100;
        check();
        repeat (4) half_step();

        // Release EN between edges
        #200;
        en = 1'b1;
        #1;
        check();
        #(HALF - 201);
        repeat (6) half_step();

        $display("sequencer_tb: three frames");
        while (step != 31) half_step();
        run_frames(3);
        if (frames != 4) fail($sformatf("%0d frames started, expected 4", frames));

        $display("sequencer_tb: TEST frame pair");
        test = 1'b1;
        run_frames(2);
        test = 1'b0;
        run_frames(1);

        $display("sequencer_tb: EN low mid-frame");
        repeat (15) half_step();
        #100;
        disable_channel();
        #(HALF - 101);
        repeat (8) half_step();

        $display("sequencer_tb: restart");
        #200;
        en = 1'b1;
        #(HALF - 200);
        repeat (6) half_step();
        while (step != 31) half_step();
        run_frames(1);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
