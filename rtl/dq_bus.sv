// -----------------------------------------------------------------------------
// dq_bus.sv   commands and registers between controller and slices
// -----------------------------------------------------------------------------
package dq_bus;

    // load offsets: pair update after sync at code 0, from a divider start on
    // the second ck after sync, the ck_div fall capture and 80 ps of mixer
    // delay, less half a fast cycle for the start-cycle spread. The receive
    // value leaves out the synchroniser's second flop, which starts the deser
    // on the third ck, one fast cycle (256 codes) later, and the ck_div buffer.
    localparam logic [10:0] RX_LOAD_RESET = 11'd1807;
    localparam logic [10:0] TX_LOAD_RESET = 11'd783;

    // -------------------------------------------------------------------------
    // Commands, one a word clock, taken by the selected slices
    // -------------------------------------------------------------------------
    localparam logic [3:0] NONE        = 4'd0;
    localparam logic [3:0] WRITE       = 4'd1;   // register at address, operand
    localparam logic [3:0] WINDOW      = 4'd2;   // checker window starts
    localparam logic [3:0] TALLY_CLEAR = 4'd3;
    localparam logic [3:0] PHASE_START = 4'd4;
    localparam logic [3:0] JUDGE       = 4'd5;   // operand[0] search limit reached
    localparam logic [3:0] STEP        = 4'd6;
    localparam logic [3:0] ABORT       = 4'd7;
    localparam logic [3:0] TRIM_START  = 4'd8;   // operand[0] hi pair
    localparam logic [3:0] TRIM_DECIDE = 4'd9;   // operand[7:0] words tallied
    localparam logic [3:0] TRIM_END    = 4'd10;
    localparam logic [3:0] CENTRE      = 4'd11;
    localparam logic [3:0] VREF        = 4'd12;  // address holds the VREF step
    localparam logic [3:0] MOVE        = 4'd13;  // one UI later

    // -------------------------------------------------------------------------
    // Slice registers, read and write
    // -------------------------------------------------------------------------
    localparam logic [3:0] R_RX           = 4'h0;
    localparam logic [3:0] R_TX           = 4'h1;
    localparam logic [3:0] R_VREF         = 4'h2;
    localparam logic [3:0] R_EH           = 4'h3;
    localparam logic [3:0] R_EL           = 4'h4;
    localparam logic [3:0] R_OH           = 4'h5;
    localparam logic [3:0] R_OL           = 4'h6;
    localparam logic [3:0] R_RESIDUE      = 4'h7;
    localparam logic [3:0] R_FLAGS        = 4'h8;
    localparam logic [3:0] R_ERRORS       = 4'h9;
    localparam logic [3:0] R_FTP          = 4'ha;
    localparam logic [3:0] R_PTF          = 4'hb;
    localparam logic [3:0] R_RANGE        = 4'hc;
    localparam logic [3:0] R_SEARCH       = 4'hd;
    localparam logic [3:0] R_HISTORY_LOW  = 4'he;
    localparam logic [3:0] R_HISTORY_HIGH = 4'hf;

    // write only: copies of the byte's settings, and flags cleared by mask
    localparam logic [3:0] W_TAP          = 4'h8;
    localparam logic [3:0] W_RX_LOAD      = 4'h9;
    localparam logic [3:0] W_TX_LOAD      = 4'ha;
    localparam logic [3:0] W_CLEAR        = 4'hf;

    // -------------------------------------------------------------------------
    // VREF sweep steps, in the address field of a VREF command
    // -------------------------------------------------------------------------
    localparam logic [3:0] V_BEGIN   = 4'd0;   // start codes held, residue cleared
    localparam logic [3:0] V_JUDGE   = 4'd1;   // operand {high limit, low limit}
    localparam logic [3:0] V_WRITE   = 4'd2;   // operand[12] no bit walks down
    localparam logic [3:0] V_RESIDUE = 4'd3;   // operand[7:0] DAC codes a VREF code

    // -------------------------------------------------------------------------
    // Flags of a slice
    // -------------------------------------------------------------------------
    localparam int F_NO_PASS   = 0;
    localparam int F_NARROW    = 1;
    localparam int F_WIDE      = 2;
    localparam int F_NO_EDGE   = 3;
    localparam int F_VREF_FAIL = 4;
    localparam int F_VREF_END  = 5;
    localparam int F_MOVE      = 6;
    localparam int F_ABORT     = 7;
    localparam int F_TRIM      = 8;

endpackage
