// Control logic of the delay-locked loop and its phase interpolator.
module rawpi_ctrl (
    input  logic        clk,         // clk_logic, fin/32
    input  logic        rst_n,
    input  logic [4:1]  samp,        // t1 to t4 from the samplers
    input  logic        vmon_hi,
    input  logic        vmon_lo,
    input  logic        vmon_up,
    input  logic        vmon_down,
    input  logic [1:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [2:0]  band,
    output logic        preset,
    output logic        cp_en,
    output logic [1:0]  sel_a,
    output logic [1:0]  sel_b,
    output logic [15:0] cells,
    output logic        locked
);

    // RESET
    // Asserted at once, released two edges after rst_n rises.
    logic reset_first;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_first <= 1'b0;
            reset_n     <= 1'b0;
        end else begin
            reset_first <= 1'b1;
            reset_n     <= reset_first;
        end
    end

    // INPUT SYNCHRONISERS
    logic [4:1] samples;
    logic       trip_hi;
    logic       trip_lo;
    logic       window_up;
    logic       window_down;

    rawpi_sync #(.WIDTH(8)) inputs (
        .clk(clk), .rst_n(reset_n),
        .in({vmon_down, vmon_up, vmon_lo, vmon_hi, samp}),
        .out({window_down, window_up, trip_lo, trip_hi, samples})
    );

    // REGISTERS
    localparam logic [1:0] PHASE   = 2'd0;
    localparam logic [1:0] CONTROL = 2'd1;
    localparam logic [1:0] STATUS  = 2'd2;

    logic [6:0] phase;
    logic       fill_inorder;
    logic       force_band;
    logic [2:0] forced_band;
    logic       lock_lost_flag;
    logic       restart;
    logic       search_failed;
    logic       lock_lost;

    logic write_control;
    logic force_change;

    assign write_control = reg_we && reg_addr == CONTROL;
    assign force_change  = reg_wdata[1] != force_band || (reg_wdata[1] && reg_wdata[4:2] != forced_band);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= 7'd0;
            fill_inorder   <= 1'b0;
            force_band     <= 1'b0;
            forced_band    <= 3'd0;
            restart        <= 1'b0;
            lock_lost_flag <= 1'b0;
        end else begin
            if (reg_we && reg_addr == PHASE)
                phase <= reg_wdata[6:0];

            // A restart also follows any change of the forced band, one cycle after the
            // write, so that the sequencer starts from the preset with the new setting.
            restart <= write_control && (reg_wdata[5] || force_change);
            if (write_control) begin
                fill_inorder <= reg_wdata[0];
                force_band   <= reg_wdata[1];
                forced_band  <= reg_wdata[4:2];
            end

            // A new loss of lock wins over a clear in the same cycle.
            if (lock_lost)
                lock_lost_flag <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[1])
                lock_lost_flag <= 1'b0;
        end
    end

    // READ BACK
    // reg_rdata shows the register at reg_addr as it stood at the last edge. No flag
    // clears on a read.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            reg_rdata <= 8'd0;
        else begin
            case (reg_addr)
                PHASE:   reg_rdata <= {1'b0, phase};
                CONTROL: reg_rdata <= {3'b000, forced_band, force_band, fill_inorder};
                STATUS:  reg_rdata <= {2'b00, band, search_failed, lock_lost_flag, locked};
                default: reg_rdata <= 8'd0;
            endcase
        end
    end

    // SEQUENCER
    rawpi_seq sequencer (
        .clk(clk), .rst_n(reset_n),
        .samples(samples),
        .trip_hi(trip_hi), .trip_lo(trip_lo), .window_up(window_up), .window_down(window_down),
        .force_band(force_band), .forced_band(forced_band), .restart(restart),
        .band(band), .preset(preset), .cp_en(cp_en), .locked(locked),
        .search_failed(search_failed), .lock_lost(lock_lost)
    );

    // PHASE CODE AND FILL
    logic [6:0] code;

    rawpi_slew slew (
        .clk(clk), .rst_n(reset_n),
        .target(phase), .fill_inorder(fill_inorder),
        .code(code), .sel_a(sel_a), .sel_b(sel_b), .cells(cells)
    );

endmodule
