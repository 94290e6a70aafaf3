// Self-checking bench of band_control against the band states of design/targets.toml.
`timescale 1ns/1ps

module band_control_tb;

    localparam int         PERIOD = 10;           // ns
    localparam logic [1:0] REST = 2'b00;
    localparam int         MAX_CYCLES = 1000;

    // ringfilter.logic_bench writes this file from design/targets.toml before each build. It
    // declares STATE_COUNT, state_name, state_code and the task load_states.
    `include "band_states.svh"

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] band = REST;
    logic       code0, code1;

    int      current;                             // state that the outputs must hold
    bit      armed;                               // set once the first reset has acted
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;
    string   failed [$];

    band_control dut (.clk, .rst_n, .band, .code0, .code1);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    function automatic void fail(input string check);
        failed.push_back(check);
    endfunction

    task automatic expect_code(input logic [1:0] want, input string check);
        if ({code1, code0} !== want)
            fail($sformatf("%s: code %b, expected %b", check, {code1, code0}, want));
    endtask

    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    // A register output may only move on a rising clock edge or a falling reset.
    always @(code0, code1)
        if (armed && $realtime != last_edge && $realtime != last_reset)
            fail($sformatf("code moved to %b at %0.0f ns, away from a clock edge or reset",
                           {code1, code0}, $realtime));

    // Icarus 13 gives $isunknown of a concatenation as 1 whatever it holds, so the
    // reduction XOR stands in for it.
    always @(negedge clk)
        if (armed && (^{code1, code0}) === 1'bx)
            fail($sformatf("unknown code %b at %0.0f ns", {code1, code0}, $realtime));

    // STEPS
    // Request a state at the falling edge and check the outputs either side of the next rising edge.
    task automatic move_to(input int target);
        string check;
        check = $sformatf("%s to %s", state_name[current], state_name[target]);
        @(negedge clk);
        band = state_code[target];
        #(PERIOD / 2 - 1);
        expect_code(state_code[current], {check, ", before the clock edge"});
        @(posedge clk);
        #1;
        expect_code(state_code[target], {check, ", after the clock edge"});
        current = target;
    endtask

    // Assert reset mid-cycle in the current state, clock it with every non-zero request,
    // then release it mid-cycle with the target state requested.
    task automatic reset_through(input int target);
        string from;
        from = state_name[current];
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        expect_code(REST, $sformatf("reset in %s, before any clock edge", from));
        foreach (state_code[index])
            if (state_code[index] != REST) begin
                @(negedge clk);
                band = state_code[index];
                @(posedge clk);
                #1;
                expect_code(REST, $sformatf("reset held after %s, band %s requested", from, state_name[index]));
            end
        @(negedge clk);
        band = state_code[target];
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 4 - 1);
        expect_code(REST, $sformatf("reset released toward %s, before the clock edge", state_name[target]));
        @(posedge clk);
        #1;
        expect_code(state_code[target], $sformatf("reset released toward %s, after the clock edge", state_name[target]));
        current = target;
    endtask

    task automatic report;
        $display("failures = %0d", failed.size());
        foreach (failed[index])
            $display("FAIL %s", failed[index]);
        $finish(0);
    endtask

    // SEQUENCE
    initial begin
        int rest;
        load_states();
        rest = -1;
        foreach (state_code[index])
            if (state_code[index] == REST)
                rest = index;
        if (rest < 0) begin
            fail("no state has the rest code 00");
            report();
        end

        // power-up reset
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        expect_code(REST, "power-up reset, before any clock edge");
        armed = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        expect_code(REST, "power-up reset released, after the clock edge");
        current = rest;

        // every ordered pair of states
        foreach (state_code[from])
            foreach (state_code[to])
                if (to != from) begin
                    if (current != from)
                        move_to(from);
                    move_to(to);
                end

        // reset from every state, released toward the next
        foreach (state_code[index]) begin
            if (current != index)
                move_to(index);
            reset_through((index + 1) % STATE_COUNT);
        end

        report();
    end

    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        fail($sformatf("watchdog, the sequence did not end within %0d clock cycles", MAX_CYCLES));
        report();
    end

endmodule
