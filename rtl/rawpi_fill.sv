// Phase code to tap selects and interpolator cell states.
module rawpi_fill (
    input  logic [6:0]  code,
    input  logic        fill_inorder,  // 0 mirrored, 1 in-order
    output logic [1:0]  sel_a,
    output logic [1:0]  sel_b,
    output logic [15:0] cells
);

    // Place of each cell in the mirrored order 0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7
    function automatic logic [3:0] mirror_rank(input logic [3:0] index);
        case (index)
            4'd0:    mirror_rank = 4'd0;
            4'd15:   mirror_rank = 4'd1;
            4'd14:   mirror_rank = 4'd2;
            4'd1:    mirror_rank = 4'd3;
            4'd2:    mirror_rank = 4'd4;
            4'd13:   mirror_rank = 4'd5;
            4'd12:   mirror_rank = 4'd6;
            4'd3:    mirror_rank = 4'd7;
            4'd4:    mirror_rank = 4'd8;
            4'd11:   mirror_rank = 4'd9;
            4'd10:   mirror_rank = 4'd10;
            4'd5:    mirror_rank = 4'd11;
            4'd6:    mirror_rank = 4'd12;
            4'd9:    mirror_rank = 4'd13;
            4'd8:    mirror_rank = 4'd14;
            default: mirror_rank = 4'd15;
        endcase
    endfunction

    logic [2:0] interval;
    logic [3:0] weight;
    logic       later_on_b;  // odd intervals end on a B tap

    assign interval   = code[6:4];
    assign weight     = code[3:0];
    assign later_on_b = interval[0];

    // TAP SELECT
    // Tap pair index, even taps on A and odd taps on B. The 2-bit sum wraps interval 7 from t9 back to t1.
    logic [1:0] pair_a;
    logic [1:0] pair_b;

    assign pair_a = interval[2:1];
    assign pair_b = interval[2:1] + {1'b0, interval[0]};

    // Gray code, so that a step to the next tap changes one select bit
    assign sel_a = pair_a ^ {1'b0, pair_a[1]};
    assign sel_b = pair_b ^ {1'b0, pair_b[1]};

    // CELL STATES
    for (genvar i = 0; i < 16; i++) begin : gen_cell
        localparam logic [3:0] INDEX  = i;
        localparam logic [3:0] MIRROR = mirror_rank(INDEX);
        localparam logic       ODD    = i % 2;

        logic later;
        logic on_b;

        assign later   = (fill_inorder ? INDEX : MIRROR) < weight;
        assign on_b    = later ? later_on_b : ~later_on_b;
        assign cells[i] = on_b ^ ODD;  // odd cells have B on the left
    end

endmodule
