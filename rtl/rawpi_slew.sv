// Phase code slew with mux switching only while a mux carries no cell.
module rawpi_slew (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  target,
    input  logic        fill_inorder,
    output logic [6:0]  code,
    output logic [1:0]  sel_a,
    output logic [1:0]  sel_b,
    output logic [15:0] cells
);

    // A mux carries a cell unless w = 0 and it holds the later tap of the pair.
    // The earlier tap of interval k is t(k+1), which is on A for odd k.
    function automatic logic uses_a(input logic [6:0] value);
        uses_a = (value[3:0] != 4'd0) || value[4];
    endfunction

    function automatic logic uses_b(input logic [6:0] value);
        uses_b = (value[3:0] != 4'd0) || !value[4];
    endfunction

    // NEXT CODE
    // One step the shorter way round, upward when both ways are equal.
    logic [6:0] distance;
    logic [6:0] next;

    assign distance = target - code;

    always_comb begin
        if (distance == 7'd0)
            next = code;
        else if (distance <= 7'd64)
            next = code + 7'd1;
        else
            next = code - 7'd1;
    end

    // DECODERS
    logic [1:0] next_sel_a;
    logic [1:0] next_sel_b;

    rawpi_fill applied (
        .code(code), .fill_inorder(fill_inorder), .sel_a(), .sel_b(), .cells(cells)
    );

    rawpi_fill ahead (
        .code(next), .fill_inorder(fill_inorder), .sel_a(next_sel_a), .sel_b(next_sel_b), .cells()
    );

    // SWITCH OR STEP
    // An idle mux that the next code wants elsewhere switches first and the code holds
    // for that cycle, so a cell lands on it no earlier than one cycle after the switch.
    // A switch also waits one cycle after the mux's last cell left, because the
    // step that empties a mux and its switch never share an edge.
    logic change_a;
    logic change_b;
    logic switch_a;
    logic switch_b;
    logic blocked;

    assign change_a = sel_a != next_sel_a;
    assign change_b = sel_b != next_sel_b;
    assign switch_a = change_a && !uses_a(code);
    assign switch_b = change_b && !uses_b(code);
    assign blocked  = (change_a && uses_a(next)) || (change_b && uses_b(next));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 7'd0;
            sel_a <= 2'b00;  // t2
            sel_b <= 2'b00;  // t1
        end else if (switch_a || switch_b) begin
            if (switch_a) sel_a <= next_sel_a;
            if (switch_b) sel_b <= next_sel_b;
        end else if (!blocked) begin
            code <= next;
        end
    end

endmodule
