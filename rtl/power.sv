module power #(
    parameter logic [3:0] WAKE_CLOCKS = 4'd10
) (
    input  logic       wclk,
    input  logic       rst,
    input  logic       request,         // MODE bit 0
    input  logic       training,
    input  logic       train_start,
    input  logic       rx_busy,
    input  logic       tx_busy,
    input  logic       peer_burst,
    input  logic       peer_quiet,
    input  logic       user_refused,
    input  logic       user_accepted,
    output logic       refused,         // clears MODE bit 0
    output logic       train_allowed,
    output logic       rx_en,
    output logic       awake,
    output logic       asleep,
    output logic       quiet,
    output logic       partner_quiet,
    output logic [7:0] status
);

    typedef enum logic [1:0] {RUNNING, ENTERING, IDLE, WAKING} state_t;

    state_t     state;
    logic [3:0] count;
    logic       peer_seen;
    logic       idle_refused, training_refused, partner_refused, partner_asked;

    assign asleep = (state == IDLE);
    assign awake = (state == RUNNING);
    assign quiet = (state == ENTERING) || (state == IDLE);
    assign train_allowed = !request && !quiet;
    assign refused = request && training && (state == RUNNING || state == WAKING);
    assign status = {partner_quiet, partner_asked, partner_refused, training_refused, idle_refused,
                     state == WAKING, state == ENTERING, state == IDLE};

    // The partner stops asking for bursts once it sees quiet, a wclk after this slice raises it,
    // and a request taken on that wclk reaches gearbox_tx one later. Entry therefore waits three
    // wclk with no request arriving and no transfer on either side, so that a burst the partner
    // has already accepted is sent in full before the drivers and the clock gate are shut.
    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            state <= RUNNING;
            count <= '0;
            rx_en <= 1'b1;
            peer_seen <= 1'b0;
            partner_quiet <= 1'b0;
        end else begin
            peer_seen <= peer_burst;
            partner_quiet <= peer_quiet;

            case (state)
                RUNNING: begin
                    if (request && !training) begin
                        count <= '0;
                        state <= ENTERING;
                    end
                end

                // an exit asked for during entry returns at once, since the receiver never slept
                ENTERING: begin
                    if (!request) begin
                        state <= RUNNING;
                    end else if (count == 4'd2 && !peer_burst && !peer_seen && !tx_busy && !rx_busy) begin
                        rx_en <= 1'b0;
                        state <= IDLE;
                    end else if (count != 4'd2) begin
                        count <= count + 4'd1;
                    end
                end

                IDLE: begin
                    if (!request) begin
                        rx_en <= 1'b1;
                        count <= '0;
                        state <= WAKING;
                    end
                end

                // an idle request during the wake waits for its end
                WAKING: begin
                    if (count == WAKE_CLOCKS - 4'd1)
                        state <= RUNNING;
                    else
                        count <= count + 4'd1;
                end

                default: state <= RUNNING;
            endcase
        end
    end

    // status bits, each kept until the next attempt of its kind succeeds
    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            idle_refused <= 1'b0;
            training_refused <= 1'b0;
            partner_refused <= 1'b0;
            partner_asked <= 1'b0;
        end else begin
            if (refused)
                idle_refused <= 1'b1;
            else if (state == RUNNING && request && !training)
                idle_refused <= 1'b0;

            if (train_start)
                training_refused <= !train_allowed;

            if (user_refused)
                partner_refused <= 1'b1;
            else if (user_accepted)
                partner_refused <= 1'b0;

            if (state == IDLE && peer_burst)
                partner_asked <= 1'b1;
            else if (state == RUNNING && request && !training)
                partner_asked <= 1'b0;
        end
    end

    always @(posedge wclk) begin
        if (!rst) begin
            assert (!(asleep && tx_busy)) else $error("power: transmitting while idle");
            assert (!(asleep && rx_busy)) else $error("power: receiving while idle");
        end
    end

endmodule
