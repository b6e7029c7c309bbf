// Wake-up sequencer that steps the reference, the well bias and READY after PD falls.
module cueban_sequencer (
    input  logic CLK,
    input  logic PD,      // asynchronous reset, active high
    output logic REF_EN,  // second synchroniser stage
    output logic BIAS_EN,
    output logic READY
);

    localparam logic [3:0] BIAS_STEP  = 4'd2;
    localparam logic [3:0] READY_STEP = 4'd13;

    logic       armed;      // first synchroniser stage
    logic [3:0] step;       // clock edges since release, held at READY_STEP
    logic [3:0] step_next;
    logic       legal;

    // STATE CHECK
    // A state is legal only if the outputs match the step. The check does not read armed while REF_EN is low,
    // so a metastable first stage reaches nothing but the second.
    always_comb begin
        if (!REF_EN)
            legal = step == 4'd0 && !BIAS_EN && !READY;
        else
            legal = armed && step <= READY_STEP && BIAS_EN == (step >= BIAS_STEP) && READY == (step == READY_STEP);
    end

    assign step_next = (REF_EN && step != READY_STEP) ? step + 4'd1 : step;

    // REGISTERS
    // The first stage also takes PD as data, so a clock edge that comes before PD falls is not counted. With the
    // flops' reset removal alone, an edge up to a few ns early counts at 1.0 V and the slow corner. Keep !PD.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            armed   <= 1'b0;
            REF_EN  <= 1'b0;
            step    <= 4'd0;
            BIAS_EN <= 1'b0;
            READY   <= 1'b0;
        end else if (!legal) begin
            armed   <= 1'b0;
            REF_EN  <= 1'b0;
            step    <= 4'd0;
            BIAS_EN <= 1'b0;
            READY   <= 1'b0;
        end else begin
            armed   <= !PD;
            REF_EN  <= armed;
            step    <= step_next;
            BIAS_EN <= step_next >= BIAS_STEP;
            READY   <= step_next == READY_STEP;
        end
    end

endmodule
