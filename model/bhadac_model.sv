`timescale 1ps / 1fs

// each side's current is the sum over the cells steered there; a cell that moves follows the edge
// of its type and direction from the falling edge of ck, shifted by its own skew to first order,
// since the skew is far shorter than the edge:
//   i_side(t) = sum over settled cells of current
//             + sum over moving cells of current * (shape(t) - skew * slope(t))
//   v_side(t) = i_side(t) / (1 / load + sum over cells of the conductance of its state on that side)
// the parameters come from the file that bench/model.py writes from block simulations
module bhadac_model #(
    parameter string PARAMETERS = "model_parameters.txt"
) (
    input  logic        ck,
    input  logic [30:0] msb,
    input  logic [6:0]  lsb,
    output real         voutp,
    output real         voutn
);

    localparam int CELLS = 38;
    localparam int MSB_CELLS = 31;
    localparam int MAX_STEPS = 64;
    localparam logic [37:0] MSB_MASK = {7'b0, {31{1'b1}}};
    localparam logic [37:0] LSB_MASK = {7'b1111111, 31'b0};

    // cell k < 31 is msb cell k, the rest lsb cell k - 31; type 0 is msb, 1 lsb
    // direction 0 turns the cell on (to voutp), 1 turns it off; side 0 is voutp, 1 voutn
    real period_ps;
    int  steps;
    int  edge_steps;
    real load_conductance;
    real conductance_on [0:1];
    real conductance_off [0:1];
    real current [0:CELLS-1];
    real skew [0:2*CELLS-1];
    real shape [0:8*MAX_STEPS-1];
    real slope [0:8*MAX_STEPS-1];

    // running sums over the cells, so that a run of cells is a difference of two entries
    real current_sum [0:CELLS];
    real skew_sum [0:1][0:CELLS];

    logic [CELLS-1:0] state;
    real settled_p, settled_n;

    function automatic int table_index(int kind, int direction, int side, int step);
        return ((kind * 2 + direction) * 2 + side) * MAX_STEPS + step;
    endfunction

    // parameter file
    function automatic void expect_label(int file, string label);
        string found;
        if ($fscanf(file, "%s", found) != 1 || found != label)
            $fatal(1, "%s: %s expected, %s found", PARAMETERS, label, found);
    endfunction

    function automatic real read_real(int file, string label);
        real value;
        expect_label(file, label);
        if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "%s: no value for %s", PARAMETERS, label);
        return value;
    endfunction

    initial begin : load
        int file, kind, direction, side, step, k;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", PARAMETERS);
        period_ps = read_real(file, "period_ps");
        steps = $rtoi(read_real(file, "steps"));
        edge_steps = $rtoi(read_real(file, "edge_steps"));
        if (steps < 1 || steps > MAX_STEPS || edge_steps < 1 || edge_steps > steps)
            $fatal(1, "%s: %0d steps and %0d edge steps", PARAMETERS, steps, edge_steps);
        load_conductance = 1.0 / read_real(file, "load_ohm");
        for (kind = 0; kind < 2; kind++) begin
            conductance_on[kind] = read_real(file, "conductance_on_s");
            conductance_off[kind] = read_real(file, "conductance_off_s");
        end
        for (k = 0; k < CELLS; k++)
            current[k] = read_real(file, "current_a");
        for (k = 0; k < 2 * CELLS; k++)
            skew[k] = read_real(file, "skew_ps");
        for (kind = 0; kind < 2; kind++)
            for (direction = 0; direction < 2; direction++)
                for (side = 0; side < 2; side++)
                    for (step = 0; step < edge_steps; step++) begin
                        shape[table_index(kind, direction, side, step)] = read_real(file, "shape");
                        slope[table_index(kind, direction, side, step)] = read_real(file, "slope_per_ps");
                    end
        expect_label(file, "end");
        $fclose(file);

        current_sum[0] = 0.0;
        skew_sum[0][0] = 0.0;
        skew_sum[1][0] = 0.0;
        for (k = 0; k < CELLS; k++) begin
            current_sum[k + 1] = current_sum[k] + current[k];
            skew_sum[0][k + 1] = skew_sum[0][k] + current[k] * skew[2 * k];
            skew_sum[1][k + 1] = skew_sum[1][k] + current[k] * skew[2 * k + 1];
        end

        // power-up: every cell off
        state = '0;
        settled_p = 0.0;
        settled_n = 0.0;
        for (k = 0; k < CELLS; k++)
            settled_n += current[k];
        voutp = 0.0;
        voutn = settled_n / (load_conductance + conductance_off[0] * MSB_CELLS
                             + conductance_off[1] * (CELLS - MSB_CELLS));
    end

    // the latches open on the falling edge of ck
    always @(negedge ck) begin : update
        logic [CELLS-1:0] next, moving;
        real weight [0:3];
        real weighted_skew [0:3];
        real arriving_p, arriving_n, conductance_p, conductance_n, current_p, current_n;
        logic [CELLS-1:0] run;
        int k, segment, first, last, direction, group, step, on_msb, on_lsb, base;

        next = {lsb, msb};
        moving = next ^ state;
        for (group = 0; group < 4; group++) begin
            weight[group] = 0.0;
            weighted_skew[group] = 0.0;
        end

        // cells that move leave the settled sums and follow their edges. A thermometer code moves
        // one run of cells in each segment, all one way, which the running sums take at once
        arriving_p = 0.0;
        arriving_n = 0.0;
        for (segment = 0; segment < 2; segment++) begin
            run = moving & (segment == 0 ? MSB_MASK : LSB_MASK);
            if (run == 0)
                continue;
            first = $clog2(run & ~(run - 1));
            last = $clog2(run + 1) - 1;
            if (run == (((CELLS + 1)'(1) << (last + 1)) - ((CELLS + 1)'(1) << first))
                && ((next & run) == run || (next & run) == 0)) begin
                direction = (next & run) == run ? 0 : 1;
                group = 2 * segment + direction;
                weight[group] += current_sum[last + 1] - current_sum[first];
                weighted_skew[group] += skew_sum[direction][last + 1] - skew_sum[direction][first];
            end else
                for (k = first; k <= last; k++)
                    if (run[k]) begin
                        direction = next[k] ? 0 : 1;
                        group = 2 * segment + direction;
                        weight[group] += current[k];
                        weighted_skew[group] += current[k] * skew[2 * k + direction];
                    end
        end
        settled_n -= weight[0] + weight[2];
        settled_p -= weight[1] + weight[3];
        arriving_p = weight[0] + weight[2];
        arriving_n = weight[1] + weight[3];

        // output conductance of the new states
        on_msb = $countones(next[MSB_CELLS-1:0]);
        on_lsb = $countones(next[CELLS-1:MSB_CELLS]);
        conductance_p = load_conductance + conductance_on[0] * on_msb + conductance_off[0] * (MSB_CELLS - on_msb)
                        + conductance_on[1] * on_lsb + conductance_off[1] * (CELLS - MSB_CELLS - on_lsb);
        conductance_n = load_conductance + conductance_off[0] * on_msb + conductance_on[0] * (MSB_CELLS - on_msb)
                        + conductance_off[1] * on_lsb + conductance_on[1] * (CELLS - MSB_CELLS - on_lsb);

        // each step holds the average over its interval; the edge is over after edge_steps
        for (step = 0; step < edge_steps; step++) begin
            current_p = settled_p;
            current_n = settled_n;
            for (group = 0; group < 4; group++)
                if (weight[group] != 0.0) begin
                    base = 2 * group * MAX_STEPS + step;
                    current_p += weight[group] * shape[base] - weighted_skew[group] * slope[base];
                    current_n += weight[group] * shape[base + MAX_STEPS]
                                 - weighted_skew[group] * slope[base + MAX_STEPS];
                end
            voutp <= #(step * period_ps / steps) current_p / conductance_p;
            voutn <= #(step * period_ps / steps) current_n / conductance_n;
        end

        // settled
        settled_p += arriving_p;
        settled_n += arriving_n;
        voutp <= #(edge_steps * period_ps / steps) settled_p / conductance_p;
        voutn <= #(edge_steps * period_ps / steps) settled_n / conductance_n;
        state = next;
    end

endmodule
