// ----------------------------------------------------------------------------
// capture_control.v : capture strobe and valid flag of the register bank
// ----------------------------------------------------------------------------

module capture_control (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       acknowledge,
    input  wire [3:0] divide,
    input  wire [3:0] data_in,
    output wire       strobe,
    output reg        valid,
    output wire [3:0] data_out
);

    // ========================================================================
    // Capture strobe counter
    // ========================================================================

    reg  [3:0] count;
    reg        strobe_q;
    wire       terminal = (count == divide);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= 4'd0;
            strobe_q <= 1'b0;
        end else begin
            strobe_q <= enable && terminal;
            if (!enable || terminal)
                count <= 4'd0;
            else
                count <= count + 4'd1;
        end
    end

    // Strobe buffer
    wire strobe_n;

    cu_inv_x1 strobe_inverter_first  (.A(strobe_q), .Y(strobe_n));
    cu_inv_x1 strobe_inverter_second (.A(strobe_n), .Y(strobe));

    // ========================================================================
    // Valid flag
    // ========================================================================

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else if (strobe_q)
            valid <= 1'b1;
        else if (acknowledge)
            valid <= 1'b0;
    end

    // ========================================================================
    // Data capture
    // ========================================================================

    // Inverted capture of the bus
    wire [3:0] data_n;
    reg  [3:0] held_n;

    cu_inv_x1 data_inverter_0 (.A(data_in[0]), .Y(data_n[0]));
    cu_inv_x1 data_inverter_1 (.A(data_in[1]), .Y(data_n[1]));
    cu_inv_x1 data_inverter_2 (.A(data_in[2]), .Y(data_n[2]));
    cu_inv_x1 data_inverter_3 (.A(data_in[3]), .Y(data_n[3]));

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held_n <= 4'hf;
        else if (strobe_q)
            held_n <= data_n;
    end

    assign data_out = ~held_n;

endmodule
