// Register block on the reference clock.
module regs (
    input  logic        clk,
    input  logic        rst_n,

    // BUS
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    // CONTROL
    output logic        enable,
    output logic [1:0]  ratio_code,       // 0: 6, 1: 7, 2: 8
    output logic        restart,          // one-cycle pulse
    output logic        monitor_en,
    output logic [4:0]  band_preset,
    output logic        band_write,       // one-cycle pulse
    output logic [7:0]  fine_int,
    output logic [7:0]  fine_frac,
    output logic        fine_load,        // one-cycle pulse
    output logic [1:0]  force_gear,
    output logic        shift_en,
    output logic        track_presets,
    output logic        hold,
    output logic        request_mode,     // hops wait for a grant
    output logic        grant,            // one-cycle pulse
    output logic [2:0]  kp_coarse,
    output logic [3:0]  kp_fine,
    output logic [1:0]  fine_mantissa,    // fine Kp and Ki times (4 + m)/4
    output logic [2:0]  ki_coarse,
    output logic [3:0]  ki_fine,
    output logic [3:0]  bias_wait,        // two reference cycles a step
    output logic [3:0]  ring_wait,        // reference cycles

    // STATUS
    input  logic        lock,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic [3:0]  seq_state,
    input  logic [4:0]  band,
    input  logic [19:0] integral,
    input  logic [15:0] freq_count,
    input  logic        hop,
    input  logic        hop_first,
    input  logic        hop_deadline,
    input  logic        hop_req,
    input  logic        hop_busy,
    input  logic [7:0]  hop_count,
    input  logic [15:0] hop_step,
    output logic        hop_count_clear,  // one-cycle pulse
    output logic [7:0]  hop_step_set,     // 0: the design step
    output logic        hop_step_write,   // one-cycle pulse
    output logic        loss_sticky
);

    localparam logic [3:0] ADDR_CTRL      = 4'd0;
    localparam logic [3:0] ADDR_STATUS    = 4'd1;
    localparam logic [3:0] ADDR_BAND      = 4'd2;
    localparam logic [3:0] ADDR_FINE      = 4'd3;
    localparam logic [3:0] ADDR_GEAR      = 4'd4;
    localparam logic [3:0] ADDR_KP        = 4'd5;
    localparam logic [3:0] ADDR_KI        = 4'd6;
    localparam logic [3:0] ADDR_FREQ_LOW  = 4'd7;
    localparam logic [3:0] ADDR_FREQ_HIGH = 4'd8;
    localparam logic [3:0] ADDR_DCM       = 4'd9;
    localparam logic [3:0] ADDR_FINE_FRAC = 4'd10;
    localparam logic [3:0] ADDR_HOPS      = 4'd11;
    localparam logic [3:0] ADDR_HOP_STEP  = 4'd12;
    localparam logic [3:0] ADDR_WAIT      = 4'd13;
    localparam logic [3:0] ADDR_STATE     = 4'd14;

    // START-UP WAITS
    // The bias starts in 87.8 ns at ss_hot from discharged nodes (model bench
    // on schematic block runs, CI run of ef8482d), so 16 cycles leave margin.
    // The ring wait covers the ring's own start, 5.6 ns at most at the three
    // corners (oscillator block runs), and the band plates' settling after
    // enable, at most two reference cycles since the off plates are tied to
    // their nodes (dco_bands on the schematic, commit 1f8a26e).
    localparam logic [3:0] BIAS_WAIT_DEFAULT = 4'd8;    // 16 reference cycles
    localparam logic [3:0] RING_WAIT_DEFAULT = 4'd4;    // 4 reference cycles

    logic write, read;

    assign write = reg_sel && reg_write;
    assign read  = reg_sel && !reg_write;

    // WRITES
    // A FINE write applies the integer byte with the fraction staged at
    // address 10, so the filter never sees a half-written preset.
    logic [7:0] frac_staged;
    logic       hop_sticky, first_sticky, deadline_sticky;
    logic [1:0] ratio_new;

    assign ratio_new = (reg_wdata[2:1] == 2'd3) ? 2'd2 : reg_wdata[2:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            ratio_code    <= 2'd2;
            restart       <= 1'b0;
            monitor_en    <= 1'b0;
            band_preset   <= 5'd16;
            band_write    <= 1'b0;
            fine_int      <= 8'd128;
            fine_frac     <= 8'd0;
            frac_staged   <= 8'd0;
            fine_load     <= 1'b0;
            force_gear    <= 2'd0;
            shift_en      <= 1'b1;
            track_presets <= 1'b0;
            hold          <= 1'b0;
            request_mode  <= 1'b0;
            grant         <= 1'b0;
            kp_coarse     <= 3'd0;
            kp_fine       <= 4'd7;
            fine_mantissa <= 2'd0;
            ki_coarse     <= 3'd0;
            ki_fine       <= 4'd7;
            bias_wait     <= BIAS_WAIT_DEFAULT;
            ring_wait     <= RING_WAIT_DEFAULT;
            loss_sticky   <= 1'b0;
            hop_sticky    <= 1'b0;
            first_sticky    <= 1'b0;
            deadline_sticky <= 1'b0;
            hop_count_clear <= 1'b0;
            hop_step_set    <= 8'd0;
            hop_step_write  <= 1'b0;
        end else begin
            restart         <= 1'b0;
            grant           <= 1'b0;
            fine_load       <= 1'b0;
            band_write      <= 1'b0;
            hop_count_clear <= 1'b0;
            hop_step_write  <= 1'b0;

            if (loss)
                loss_sticky <= 1'b1;
            if (hop)
                hop_sticky <= 1'b1;
            if (hop && hop_first)
                first_sticky <= 1'b1;
            if (hop && hop_deadline)
                deadline_sticky <= 1'b1;

            if (write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable     <= reg_wdata[0];
                        ratio_code <= ratio_new;
                        restart    <= reg_wdata[3] || (ratio_new != ratio_code);
                        monitor_en <= reg_wdata[4];
                    end
                    ADDR_STATUS: begin
                        if (reg_wdata[1] && !loss)
                            loss_sticky <= 1'b0;
                        if (reg_wdata[3] && !hop)
                            hop_sticky <= 1'b0;
                        if (reg_wdata[6] && !hop)
                            first_sticky <= 1'b0;
                        if (reg_wdata[7] && !hop)
                            deadline_sticky <= 1'b0;
                    end
                    ADDR_BAND: begin
                        band_preset <= reg_wdata[4:0];
                        band_write  <= 1'b1;
                    end
                    ADDR_FINE: begin
                        fine_int  <= reg_wdata;
                        fine_frac <= frac_staged;
                        fine_load <= 1'b1;
                    end
                    ADDR_FINE_FRAC:
                        frac_staged <= reg_wdata;
                    ADDR_GEAR: begin
                        force_gear    <= reg_wdata[1:0];
                        shift_en      <= reg_wdata[2];
                        track_presets <= reg_wdata[3];
                        hold          <= reg_wdata[4];
                        request_mode  <= reg_wdata[5];
                        grant         <= reg_wdata[6];
                    end
                    ADDR_KP: begin
                        kp_coarse     <= {1'b0, reg_wdata[1:0]};
                        fine_mantissa <= reg_wdata[3:2];
                        kp_fine       <= reg_wdata[7:4];
                    end
                    ADDR_KI: begin
                        ki_coarse <= reg_wdata[2:0];
                        ki_fine   <= reg_wdata[7:4];
                    end
                    ADDR_HOPS:
                        hop_count_clear <= 1'b1;
                    ADDR_HOP_STEP: begin
                        hop_step_set   <= reg_wdata;
                        hop_step_write <= 1'b1;
                    end
                    ADDR_WAIT: begin
                        bias_wait <= reg_wdata[3:0];
                        ring_wait <= reg_wdata[7:4];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READS
    // Reading FINE keeps a copy of the fraction and reading FREQ low keeps
    // the high byte, so a two-byte read is coherent.
    logic [7:0] frac_snapshot;
    logic [7:0] freq_high_snapshot;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= 8'd0;
        else if (read)
            case (reg_addr)
                ADDR_CTRL:      reg_rdata <= {3'd0, monitor_en, 1'b0, ratio_code, enable};
                ADDR_STATUS:    reg_rdata <= {deadline_sticky, first_sticky, hop_busy, hop_req,
                                              hop_sticky, cal_fail, loss_sticky, lock};
                ADDR_BAND:      reg_rdata <= {3'd0, band};
                ADDR_FINE:      reg_rdata <= integral[19:12];
                ADDR_GEAR:      reg_rdata <= {2'd0, request_mode, hold, track_presets, shift_en, force_gear};
                ADDR_KP:        reg_rdata <= {kp_fine, fine_mantissa, kp_coarse[1:0]};
                ADDR_KI:        reg_rdata <= {ki_fine, 1'b0, ki_coarse};
                ADDR_FREQ_LOW:  reg_rdata <= freq_count[7:0];
                ADDR_FREQ_HIGH: reg_rdata <= freq_high_snapshot;
                // The monitor's control is not built yet, so DCM reads its
                // reset value.
                ADDR_DCM:       reg_rdata <= 8'd0;
                ADDR_FINE_FRAC: reg_rdata <= frac_snapshot;
                ADDR_HOPS:      reg_rdata <= hop_count;
                ADDR_HOP_STEP:  reg_rdata <= hop_step[15:8];
                ADDR_WAIT:      reg_rdata <= {ring_wait, bias_wait};
                ADDR_STATE:     reg_rdata <= {4'd0, seq_state};
                default:        reg_rdata <= 8'd0;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_snapshot      <= 8'd0;
            freq_high_snapshot <= 8'd0;
        end else begin
            if (read && reg_addr == ADDR_FINE)
                frac_snapshot <= integral[11:4];
            if (read && reg_addr == ADDR_FREQ_LOW)
                freq_high_snapshot <= freq_count[15:8];
        end
    end

endmodule
