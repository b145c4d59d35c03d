// heskim frame sequencer

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic test,
    output logic en_out,
    output logic rst,
    output logic mem,
    output logic sub,
    output logic ka,
    output logic smp,
    output logic dump,
    output logic tsel
);

    logic [1:0] en_sync;
    logic       run;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       parity;
    logic       sub_skip;
    logic       rst_fall;
    logic       rst_rise;
    logic       smp_fall;
    logic       smp_rise;
    logic       dump_rise;
    logic       dump_fall;

    // Synchronise the enable release
    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    assign run    = en_sync[1];
    assign en_out = run;

    // Count clocks in the frame
    // The count rests at 15, so the first rising edge after release is h0.
    assign count_next = count + 4'd1;

    always_ff @(posedge clk or negedge run) begin
        if (!run) count <= 4'd15;
        else      count <= count_next;
    end

    // Decode rising-edge steps
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            tsel     <= 1'b0;
            parity   <= 1'b0;
            sub_skip <= 1'b0;
            sub      <= 1'b0;
            ka       <= 1'b0;
            dump_rise <= 1'b1;
            rst_rise <= 1'b0;
            smp_rise <= 1'b1;
        end else begin
            case (count_next)
                // A frame without TEST clears the parity, so every run of TEST
                // frames starts with a memory-error frame.
                4'd0: begin
                    tsel     <= test;
                    sub_skip <= test & parity;
                    parity   <= test & ~parity;
                    sub      <= 1'b0;
                    ka       <= 1'b0;
                    dump_rise <= 1'b0;
                    rst_rise <= 1'b0;
                    smp_rise <= 1'b1;
                end
                4'd1: smp_rise <= 1'b0;
                4'd5: begin
                    sub  <= ~sub_skip;
                    ka   <= 1'b1;
                    dump_rise <= 1'b1;
                end
                4'd6: rst_rise <= 1'b1;
                default: ;
            endcase
        end
    end

    // Decode falling-edge steps
    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            rst_fall <= 1'b1;
            mem      <= 1'b0;
            smp_fall <= 1'b0;
            dump_fall <= 1'b1;
        end else begin
            case (count)
                4'd0: begin
                    rst_fall <= 1'b1;
                    mem      <= 1'b1;
                    smp_fall <= 1'b0;
                    dump_fall <= 1'b0;
                end
                4'd4: mem      <= 1'b0;
                4'd5: begin
                    smp_fall <= 1'b1;
                    dump_fall <= 1'b1;
                end
                4'd6: rst_fall <= 1'b0;
                default: ;
            endcase
        end
    end

    // Merge the two edges
    // DUMP rises at h10 and falls at h1 with MEM, so x5 stays on the dump while
    // SUB is open and MEM is not yet closed, and the memory drain never floats.
    // A clock edge changes at most one input of each gate, so RST, SMP and DUMP
    // cannot glitch. The reset values of each pair are chosen so that EN going
    // low at any step also moves the output monotonically.
    always_comb begin
        rst = rst_fall & ~rst_rise;
        smp = smp_fall & ~smp_rise;
        dump = dump_rise | dump_fall;
    end

endmodule
