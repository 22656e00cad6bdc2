// =============================================================================
// decode.sv    Pin decode, TXEN over RXEN
// =============================================================================

module decode (
    input  logic txen,
    input  logic rxen,
    output logic tx,
    output logic tx_n,
    output logic rx,
    output logic rx_n
);

    assign tx   = txen;
    assign tx_n = ~txen;
    assign rx   = rxen & ~txen;
    assign rx_n = ~rx;

endmodule
