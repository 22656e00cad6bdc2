// =============================================================================
// decode_tb.sv    Self-checking decode testbench with reset test
// =============================================================================
`timescale 1ns / 1ps

module decode_tb;

    localparam time SETTLE = 5ns;

    typedef enum {POWER_DOWN, RECEIVE, TRANSMIT} mode_t;

    logic txen, rxen;
    logic vdd18, vss;
    wire  tx, tx_n, rx, rx_n;

    int checks          = 0;
    int failures        = 0;
    int unknown_outputs = 0;
    int unpowered_known = 0;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    // The gate-level view brings out its supplies, the RTL has none.
`ifdef USE_POWER_PINS
    decode dut (.txen(txen), .rxen(rxen), .tx(tx), .tx_n(tx_n), .rx(rx), .rx_n(rx_n),
                .vdd18(vdd18), .vss(vss));
`else
    decode dut (.txen(txen), .rxen(rxen), .tx(tx), .tx_n(tx_n), .rx(rx), .rx_n(rx_n));
`endif

    // -------------------------------------------------------------------------
    // Reference model, from the mode table
    // -------------------------------------------------------------------------
    function automatic mode_t mode_of(input logic [1:0] pins);
        case (pins)
            2'b00:        return POWER_DOWN;
            2'b01:        return RECEIVE;
            2'b10, 2'b11: return TRANSMIT;
            default:      $fatal(1, "no mode for pins %b", pins);
        endcase
        return POWER_DOWN;
    endfunction

    function automatic logic [3:0] expected(input mode_t mode);
        logic tx_on, rx_on;
        tx_on = (mode == TRANSMIT);
        rx_on = (mode == RECEIVE);
        return {tx_on, !tx_on, rx_on, !rx_on};
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    function automatic logic [3:0] outputs();
        return {tx, tx_n, rx, rx_n};
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check(input logic [1:0] pins, input string step);
        logic [3:0] want, seen;
        string names [4] = '{"tx", "tx_n", "rx", "rx_n"};
        want = expected(mode_of(pins));
        seen = outputs();
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            checks++;
            if (!known(seen[bit_index])) unknown_outputs++;
            if (seen[bit_index] !== want[bit_index]) begin
                failures++;
                $display("FAIL %s: txen=%b rxen=%b %s=%b, expected %b", step, pins[1], pins[0],
                         names[3 - bit_index], seen[bit_index], want[bit_index]);
            end
        end
    endtask

    task automatic apply(input logic [1:0] pins);
        {txen, rxen} = pins;
        #SETTLE;
    endtask

    // -------------------------------------------------------------------------
    // Reset: supply from X through 0 to 1, pins X until known
    // -------------------------------------------------------------------------
    // Each pin pair is tried with the pins known before and after the supply
    // rises. Outputs known while the supply is at 0 mean the cell models carry
    // no power pins, so the test could never fail and the run is stopped.
    task automatic power_up(input logic [1:0] pins, input bit pins_first);
        logic [3:0] seen;
        vdd18 = 1'bx;
        txen  = 1'bx;
        rxen  = 1'bx;
        #SETTLE;
        vdd18 = 1'b0;
        #SETTLE;
        if (pins_first) begin
            apply(pins);
`ifdef USE_POWER_PINS
            seen = outputs();
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (known(seen[bit_index])) unpowered_known++;
`endif
            vdd18 = 1'b1;
            #SETTLE;
        end else begin
            vdd18 = 1'b1;
            #SETTLE;
            apply(pins);
        end
        check(pins, pins_first ? "reset, pins first" : "reset, supply first");
    endtask

    initial begin
        vss = 1'b0;

        for (int pins = 0; pins < 4; pins++) begin
            power_up(pins[1:0], 1'b1);
            power_up(pins[1:0], 1'b0);
        end
        if (unpowered_known != 0) begin
            $display("ERROR: %0d outputs known with vdd18 at 0", unpowered_known);
            $fatal(1);
        end

        // ---------------------------------------------------------------------
        // Every pin pair to every pin pair
        // ---------------------------------------------------------------------
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                apply(from[1:0]);
                check(from[1:0], "sequence");
                apply(to[1:0]);
                check(to[1:0], "transition");
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
