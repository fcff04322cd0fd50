// LUZCS second-order gm-C low-pass, real-number model
//
// A one-pole input filter (the RC ahead of OTA1) feeds two one-pole OTAs with output conductance,
// which charge C1 and C2, whose nodes also carry the other capacitance and the input pairs' gate
// coupling that the block runs found, and a one-pole buffer copies VO to OUT. Each OTA's tail is a
// node of its own. The pair's sources pull it towards the mean of the OTA's inputs through gs, its
// capacitance to ground (tail_node) holds it, and the tail capacitor returned to the OTA's output
// (tail_return) couples it there. So the return loads V1 towards the mean of INF and VO, and VO
// towards the mean of V1 and VO. gm, wp, go and gs follow the tail current at the trim code as a
// power law between measured rows, and temperature linearly between blocks. The equations are
// written once: the time domain steps them by the trapezoidal rule and `response` solves them as
// phasors.
//
// FSEL picks C1, C2 and the input pole from the block runs in that mode, with FSEL at VSS (c1, c2,
// input) or at VDD (c1_fast, c2_fast, input_fast). With the switches open the block run's figure
// already holds the opened parts in series with their switches' junctions. The model leaves out the
// switches' on-resistance and the loss of the opened junctions.
// The OTA and buffer figures are the same in both modes. Their poles, like the input pole, come from
// phases measured at 500 kHz and hold at 1 MHz as far as each is one pole. A change of FSEL keeps
// INF, V1 and VO and leaves out the charge that the switched parts share as their switches close.
//
// Each OTA's transconductance is one pole, and its only common-mode path is the tail's return. The
// model leaves out the mirror's lag on the pair's common-mode current and the gates' coupling to
// the tail. On the transistors gm rises by about 15% towards 7 MHz before it falls, which raises
// what passes at the ripple frequencies, so the model's ripple at OUT falls short of the
// transistors' (bench `ripple`), more so in the fast mode.
//
// With EN low OUT is 0 V and the states sit in the power-down state that a power-up with EN low
// leaves (V1, VO and OUT at 0 V). After EN rises the same linear equations run from there. The
// model leaves out the slewing of the wake-up: on the transistors each OTA delivers at most its
// tail current, so the wake-up takes several times longer than the model's (bench `wake`).

`timescale 1ns / 1fs

module luzcs_lpf #(
    parameter        PARAMETER_FILE = "model.params",
    parameter real   TEMPERATURE    = 27.0,
    parameter real   STEP           = 1.0e-9,
    parameter real   VCM            = 1.2
) (
    input  real        in,
    input  logic [5:0] trim,
    input  logic       en,
    input  logic       fsel,
    output real        out
);

    localparam int STATES = 8;
    localparam int BLOCKS = 16;
    localparam int ROWS   = 32;
    localparam int CODES  = 64;
    localparam int KEYS   = 15;
    localparam real PI    = 3.14159265358979323846;

    // State order: OTA currents, node charges, buffer output, OTA1's input, tail charges
    localparam int I1 = 0, Q1 = 1, I2 = 2, Q2 = 3, VOUT = 4, VIN = 5, T1 = 6, T2 = 7;

    // Block-run figures, one block a temperature
    int  blocks;
    real block_temperature [BLOCKS];
    real block_c1 [BLOCKS], block_c2 [BLOCKS];
    real block_c1_fast [BLOCKS], block_c2_fast [BLOCKS];
    real block_node1 [BLOCKS], block_node2 [BLOCKS];
    real block_buffer [BLOCKS];
    real block_couple1 [BLOCKS], block_couple2 [BLOCKS];
    real block_input [BLOCKS], block_input_fast [BLOCKS];
    real block_tail_node1 [BLOCKS], block_tail_node2 [BLOCKS];
    real block_tail_return1 [BLOCKS], block_tail_return2 [BLOCKS];
    real block_tail [BLOCKS][2][CODES];
    int  block_tail_seen [BLOCKS][CODES];
    int  block_rows [BLOCKS][2];
    real row_tail [BLOCKS][2][ROWS];
    real row_gm [BLOCKS][2][ROWS];
    real row_wp [BLOCKS][2][ROWS];
    real row_go [BLOCKS][2][ROWS];
    real row_gs [BLOCKS][2][ROWS];
    int  block_seen [BLOCKS][KEYS];

    // Element values at the present code and temperature
    real tail1, tail2;
    real gm1, gm2, wp1, wp2, go1, go2, gs1, gs2;
    real c1, c2, node1, node2, couple1, couple2, wb, wi;
    real tail_node1, tail_node2, tail_return1, tail_return2;

    // State space, found by probing `equations`
    real a [STATES][STATES];
    real b [STATES];
    real c [STATES];
    real d;

    // Trapezoidal step: x' = p x + q (u + u_previous)
    real work [STATES][2 * STATES];
    real inverse [STATES][STATES];
    real p [STATES][STATES];
    real q [STATES];
    real x [STATES];
    real u_previous;
    bit  ready = 0;

    // The filter. The states are the charges on V1, VO and the tails, with the
    // coupling capacitors counted at VO's side, so that a step at OTA1's input
    // reaches VO at once through OTA1's gates, as it does on the transistors.
    task automatic equations(
        input  real i1, charge1, i2, charge2, vout, input_state, tail_charge1, tail_charge2, u,
        output real di1, dcharge1, di2, dcharge2, dvout, dinput, dtail1, dtail2, y
    );
        real v1, vo, vin, vt1, vt2;
        real drive1, drive2, current1, current2;

        // With wi = 0 there is no input pole, and its state stays at zero
        vin = (wi > 0.0) ? input_state : u;
        dinput = (wi > 0.0) ? wi * (u - input_state) : 0.0;

        voltages(vin, charge1, charge2, tail_charge1, tail_charge2, v1, vo, vt1, vt2);

        drive1 = gm1 * (vin - vo);
        drive2 = gm2 * (v1 - vo);

        // An OTA with wp = 0 has no pole, and its current state stays at zero
        current1 = (wp1 > 0.0) ? i1 : drive1;
        current2 = (wp2 > 0.0) ? i2 : drive2;
        di1 = (wp1 > 0.0) ? wp1 * (drive1 - i1) : 0.0;
        di2 = (wp2 > 0.0) ? wp2 * (drive2 - i2) : 0.0;

        dcharge1 = current1 - go1 * v1;
        dcharge2 = current2 - go2 * vo;

        // The pair's sources pull each tail towards the mean of its OTA's inputs.
        // A tail without capacitance has no state.
        dtail1 = (tail_node1 + tail_return1 > 0.0) ? gs1 * ((vin + vo) / 2.0 - vt1) : 0.0;
        dtail2 = (tail_node2 + tail_return2 > 0.0) ? gs2 * ((v1 + vo) / 2.0 - vt2) : 0.0;

        dvout = (wb > 0.0) ? wb * (vo - vout) : 0.0;
        y = (wb > 0.0) ? vout : vo;
    endtask

    // Node voltages from the charges, with OTA1's input at vin. A tail's charge is
    // (tail_node + tail_return) vt - tail_return v_out, so seen from the OTA's output
    // the return stands in series with tail_node, and the output takes the share
    // tail_return / (tail_node + tail_return) of the tail's charge. That leaves
    // [total1, -couple2; -couple2, total2] [v1; vo] = [charge1 + share1 tail_charge1;
    // charge2 + couple1 vin + share2 tail_charge2] = [sum1; sum2].
    task automatic voltages(
        input  real vin, charge1, charge2, tail_charge1, tail_charge2,
        output real v1, vo, vt1, vt2
    );
        real share1, share2, total1, total2, sum1, sum2, determinant;

        share1 = (tail_node1 + tail_return1 > 0.0) ? tail_return1 / (tail_node1 + tail_return1) : 0.0;
        share2 = (tail_node2 + tail_return2 > 0.0) ? tail_return2 / (tail_node2 + tail_return2) : 0.0;
        total1 = c1 + node1 + couple2 + share1 * tail_node1;
        total2 = c2 + node2 + couple2 + couple1 + share2 * tail_node2;
        sum1 = charge1 + share1 * tail_charge1;
        sum2 = charge2 + couple1 * vin + share2 * tail_charge2;
        determinant = total1 * total2 - couple2 * couple2;
        v1 = (total2 * sum1 + couple2 * sum2) / determinant;
        vo = (couple2 * sum1 + total1 * sum2) / determinant;

        vt1 = (tail_node1 + tail_return1 > 0.0) ? (tail_charge1 + tail_return1 * v1) / (tail_node1 + tail_return1) : 0.0;
        vt2 = (tail_node2 + tail_return2 > 0.0) ? (tail_charge2 + tail_return2 * vo) / (tail_node2 + tail_return2) : 0.0;
    endtask

    // Charges from the node voltages, the inverse of `voltages`
    task automatic charges(input real vin, v1, vo, vt1, vt2);
        x[Q1] = (c1 + node1 + couple2 + tail_return1) * v1 - couple2 * vo - tail_return1 * vt1;
        x[Q2] = (c2 + node2 + couple2 + couple1 + tail_return2) * vo - couple2 * v1 - couple1 * vin
              - tail_return2 * vt2;
        x[T1] = (tail_node1 + tail_return1 > 0.0) ? (tail_node1 + tail_return1) * vt1 - tail_return1 * v1 : 0.0;
        x[T2] = (tail_node2 + tail_return2 > 0.0) ? (tail_node2 + tail_return2) * vt2 - tail_return2 * vo : 0.0;
    endtask

    // Parameter file

    function automatic void fail(input string message);
        $fatal(1, "luzcs_lpf: %s: %s", PARAMETER_FILE, message);
    endfunction

    function automatic int key_index(input string key);
        if (key == "c1")
            return 0;
        if (key == "c2")
            return 1;
        if (key == "node1")
            return 2;
        if (key == "node2")
            return 3;
        if (key == "buffer")
            return 4;
        if (key == "couple1")
            return 5;
        if (key == "couple2")
            return 6;
        if (key == "input")
            return 7;
        if (key == "c1_fast")
            return 8;
        if (key == "c2_fast")
            return 9;
        if (key == "input_fast")
            return 10;
        if (key == "tail_node1")
            return 11;
        if (key == "tail_node2")
            return 12;
        if (key == "tail_return1")
            return 13;
        if (key == "tail_return2")
            return 14;
        return -1;
    endfunction

    function automatic string key_name(input int index);
        string names [KEYS] = '{"c1", "c2", "node1", "node2", "buffer", "couple1", "couple2", "input",
                                "c1_fast", "c2_fast", "input_fast", "tail_node1", "tail_node2",
                                "tail_return1", "tail_return2"};
        return names[index];
    endfunction

    task automatic read_parameters;
        int file, line_number, fields, block, side, code, row;
        string line, key, extra;
        real value, first, second, third, fourth, fifth;

        file = $fopen(PARAMETER_FILE, "r");
        if (file == 0)
            fail("cannot open the parameter file");

        blocks = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            key = "";
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
                continue;
            block = blocks - 1;

            if (key == "temperature") begin
                fields = $sscanf(line, "%s %f %s", key, value, extra);
                if (fields != 2)
                    fail($sformatf("line %0d: temperature needs one number", line_number));
                if (blocks == BLOCKS)
                    fail($sformatf("line %0d: more than %0d temperatures", line_number, BLOCKS));
                if (blocks > 0 && value <= block_temperature[blocks - 1])
                    fail($sformatf("line %0d: temperatures must rise", line_number));
                block_temperature[blocks] = value;
                block_rows[blocks][0] = 0;
                block_rows[blocks][1] = 0;
                for (int k = 0; k < KEYS; k++)
                    block_seen[blocks][k] = 0;
                for (int k = 0; k < CODES; k++)
                    block_tail_seen[blocks][k] = 0;
                blocks++;
            end else if (block < 0) begin
                fail($sformatf("line %0d: '%s' before any temperature", line_number, key));
            end else if (key_index(key) >= 0) begin
                fields = $sscanf(line, "%s %f %s", key, value, extra);
                if (fields != 2 || value < 0.0)
                    fail($sformatf("line %0d: %s needs one number, not negative", line_number, key));
                block_seen[block][key_index(key)] = 1;
                case (key_index(key))
                    0: block_c1[block] = value;
                    1: block_c2[block] = value;
                    2: block_node1[block] = value;
                    3: block_node2[block] = value;
                    4: block_buffer[block] = value;
                    5: block_couple1[block] = value;
                    6: block_couple2[block] = value;
                    7: block_input[block] = value;
                    8: block_c1_fast[block] = value;
                    9: block_c2_fast[block] = value;
                    10: block_input_fast[block] = value;
                    11: block_tail_node1[block] = value;
                    12: block_tail_node2[block] = value;
                    13: block_tail_return1[block] = value;
                    14: block_tail_return2[block] = value;
                endcase
            end else if (key == "tail") begin
                fields = $sscanf(line, "%s %d %f %f %s", key, code, first, second, extra);
                if (fields != 4)
                    fail($sformatf("line %0d: tail needs a code and two currents", line_number));
                if (code < 0 || code >= CODES)
                    fail($sformatf("line %0d: code %0d out of range 0 to 63", line_number, code));
                if (first <= 0.0 || second <= 0.0)
                    fail($sformatf("line %0d: tail currents must be positive", line_number));
                block_tail[block][0][code] = first;
                block_tail[block][1][code] = second;
                block_tail_seen[block][code] = 1;
            end else if (key == "ota1" || key == "ota2") begin
                side = (key == "ota1") ? 0 : 1;
                fields = $sscanf(line, "%s %f %f %f %f %f %s", key, first, second, third, fourth, fifth, extra);
                if (fields != 6)
                    fail($sformatf("line %0d: %s needs tail, gm, wp, go and gs", line_number, key));
                if (first <= 0.0 || second <= 0.0 || third < 0.0 || fourth < 0.0 || fifth < 0.0)
                    fail($sformatf("line %0d: %s needs positive tail and gm, and wp, go and gs not negative",
                                   line_number, key));
                row = block_rows[block][side];
                if (row == ROWS)
                    fail($sformatf("line %0d: more than %0d %s rows", line_number, ROWS, key));
                if (row > 0 && first <= row_tail[block][side][row - 1])
                    fail($sformatf("line %0d: %s tail currents must rise", line_number, key));
                row_tail[block][side][row] = first;
                row_gm[block][side][row] = second;
                row_wp[block][side][row] = third;
                row_go[block][side][row] = fourth;
                row_gs[block][side][row] = fifth;
                block_rows[block][side] = row + 1;
            end else begin
                fail($sformatf("line %0d: unknown key '%s'", line_number, key));
            end
        end
        $fclose(file);

        if (blocks == 0)
            fail("no temperature block");
        for (int k = 0; k < blocks; k++) begin
            for (int n = 0; n < KEYS; n++)
                if (!block_seen[k][n])
                    fail($sformatf("block at %g C lacks %s", block_temperature[k], key_name(n)));
            for (int n = 0; n < CODES; n++)
                if (!block_tail_seen[k][n])
                    fail($sformatf("block at %g C has no tail line for code %0d", block_temperature[k], n));
            if (block_rows[k][0] < 2 || block_rows[k][1] < 2)
                fail($sformatf("block at %g C needs two ota1 and two ota2 rows", block_temperature[k]));
        end
    endtask

    // Block law

    // Between two measured points a figure goes as a power of the tail current, or
    // linearly where either point is zero (no pole, no conductance)
    function automatic real between(input real current, input real low_current, input real high_current,
                                    input real low, input real high);
        if (low <= 0.0 || high <= 0.0)
            return low + (high - low) * (current - low_current) / (high_current - low_current);
        return low * ((current / low_current) ** ($ln(high / low) / $ln(high_current / low_current)));
    endfunction

    // gm, wp, go and gs of one OTA at a tail current, from one block's rows
    task automatic ota_at(input int block, input int side, input real current,
                          output real gm, output real wp, output real go, output real gs);
        int last, row;

        last = block_rows[block][side] - 1;
        if (current < row_tail[block][side][0] || current > row_tail[block][side][last])
            fail($sformatf("tail current %g A of OTA%0d lies outside its measured rows at %g C",
                           current, side + 1, block_temperature[block]));
        row = 0;
        while (row < last - 1 && current > row_tail[block][side][row + 1])
            row++;
        gm = between(current, row_tail[block][side][row], row_tail[block][side][row + 1],
                     row_gm[block][side][row], row_gm[block][side][row + 1]);
        wp = between(current, row_tail[block][side][row], row_tail[block][side][row + 1],
                     row_wp[block][side][row], row_wp[block][side][row + 1]);
        go = between(current, row_tail[block][side][row], row_tail[block][side][row + 1],
                     row_go[block][side][row], row_go[block][side][row + 1]);
        gs = between(current, row_tail[block][side][row], row_tail[block][side][row + 1],
                     row_gs[block][side][row], row_gs[block][side][row + 1]);
    endtask

    // Element values at a code, mode and temperature
    task automatic set_elements(input int code, input bit fast, input real temperature);
        int low, high;
        real share;
        real gm_low, wp_low, go_low, gs_low, gm_high, wp_high, go_high, gs_high;

        if (code < 0 || code >= CODES)
            fail($sformatf("code %0d out of range 0 to 63", code));
        if (temperature < block_temperature[0] || temperature > block_temperature[blocks - 1])
            fail($sformatf("temperature %g C lies outside the blocks, %g to %g C", temperature,
                           block_temperature[0], block_temperature[blocks - 1]));

        low = 0;
        while (low < blocks - 1 && temperature > block_temperature[low + 1])
            low++;
        high = (low < blocks - 1) ? low + 1 : low;
        share = (high == low) ? 0.0
              : (temperature - block_temperature[low]) / (block_temperature[high] - block_temperature[low]);

        tail1 = mix(block_tail[low][0][code], block_tail[high][0][code], share);
        ota_at(low, 0, block_tail[low][0][code], gm_low, wp_low, go_low, gs_low);
        ota_at(high, 0, block_tail[high][0][code], gm_high, wp_high, go_high, gs_high);
        gm1 = mix(gm_low, gm_high, share);
        wp1 = mix(wp_low, wp_high, share);
        go1 = mix(go_low, go_high, share);
        gs1 = mix(gs_low, gs_high, share);

        tail2 = mix(block_tail[low][1][code], block_tail[high][1][code], share);
        ota_at(low, 1, block_tail[low][1][code], gm_low, wp_low, go_low, gs_low);
        ota_at(high, 1, block_tail[high][1][code], gm_high, wp_high, go_high, gs_high);
        gm2 = mix(gm_low, gm_high, share);
        wp2 = mix(wp_low, wp_high, share);
        go2 = mix(go_low, go_high, share);
        gs2 = mix(gs_low, gs_high, share);

        if (fast) begin
            c1 = mix(block_c1_fast[low], block_c1_fast[high], share);
            c2 = mix(block_c2_fast[low], block_c2_fast[high], share);
            wi = mix(block_input_fast[low], block_input_fast[high], share);
        end else begin
            c1 = mix(block_c1[low], block_c1[high], share);
            c2 = mix(block_c2[low], block_c2[high], share);
            wi = mix(block_input[low], block_input[high], share);
        end
        if (c1 <= 0.0 || c2 <= 0.0)
            fail($sformatf("C1 or C2 is zero %s", fast ? "with FSEL high" : "with FSEL low"));
        node1 = mix(block_node1[low], block_node1[high], share);
        node2 = mix(block_node2[low], block_node2[high], share);
        couple1 = mix(block_couple1[low], block_couple1[high], share);
        couple2 = mix(block_couple2[low], block_couple2[high], share);
        tail_node1 = mix(block_tail_node1[low], block_tail_node1[high], share);
        tail_node2 = mix(block_tail_node2[low], block_tail_node2[high], share);
        tail_return1 = mix(block_tail_return1[low], block_tail_return1[high], share);
        tail_return2 = mix(block_tail_return2[low], block_tail_return2[high], share);
        wb = mix(block_buffer[low], block_buffer[high], share);
    endtask

    function automatic real mix(input real low, input real high, input real share);
        return low + share * (high - low);
    endfunction

    // State space from the equations, then the trapezoidal step

    task automatic build;
        real probe [STATES];
        real slope [STATES];
        real y;
        real h;

        for (int k = 0; k <= STATES; k++) begin
            for (int n = 0; n < STATES; n++)
                probe[n] = (n == k) ? 1.0 : 0.0;
            equations(probe[I1], probe[Q1], probe[I2], probe[Q2], probe[VOUT], probe[VIN], probe[T1], probe[T2],
                      (k == STATES) ? 1.0 : 0.0,
                      slope[I1], slope[Q1], slope[I2], slope[Q2], slope[VOUT], slope[VIN], slope[T1], slope[T2], y);
            for (int n = 0; n < STATES; n++)
                if (k < STATES)
                    a[n][k] = slope[n];
                else
                    b[n] = slope[n];
            if (k < STATES)
                c[k] = y;
            else
                d = y;
        end

        h = STEP / 2.0;
        for (int m = 0; m < STATES; m++)
            for (int n = 0; n < STATES; n++)
                work[m][n] = ((m == n) ? 1.0 : 0.0) - h * a[m][n];
        invert();
        for (int m = 0; m < STATES; m++) begin
            q[m] = 0.0;
            for (int n = 0; n < STATES; n++) begin
                p[m][n] = 0.0;
                for (int k = 0; k < STATES; k++)
                    p[m][n] += inverse[m][k] * (((k == n) ? 1.0 : 0.0) + h * a[k][n]);
                q[m] += inverse[m][n] * h * b[n];
            end
        end
    endtask

    // Gauss-Jordan with partial pivoting, on the left half of `work`
    task automatic invert;
        real factor, swap;
        int pivot;

        for (int m = 0; m < STATES; m++)
            for (int n = STATES; n < 2 * STATES; n++)
                work[m][n] = (n - STATES == m) ? 1.0 : 0.0;
        for (int k = 0; k < STATES; k++) begin
            pivot = k;
            for (int m = k + 1; m < STATES; m++)
                if (work[m][k] * work[m][k] > work[pivot][k] * work[pivot][k])
                    pivot = m;
            if (work[pivot][k] == 0.0)
                fail("singular step matrix");
            for (int n = 0; n < 2 * STATES; n++) begin
                swap = work[k][n];
                work[k][n] = work[pivot][n];
                work[pivot][n] = swap;
            end
            factor = work[k][k];
            for (int n = 0; n < 2 * STATES; n++)
                work[k][n] /= factor;
            for (int m = 0; m < STATES; m++)
                if (m != k) begin
                    factor = work[m][k];
                    for (int n = 0; n < 2 * STATES; n++)
                        work[m][n] -= factor * work[k][n];
                end
        end
        for (int m = 0; m < STATES; m++)
            for (int n = 0; n < STATES; n++)
                inverse[m][n] = work[m][n + STATES];
    endtask

    // Phasor response from IN to OUT at a frequency in Hz: (jw - A) X = B, H = C X + D
    real response_real, response_imaginary;

    function automatic real gain(input real frequency);
        response(frequency);
        return $sqrt(response_real ** 2 + response_imaginary ** 2);
    endfunction

    function automatic real phase(input real frequency);
        response(frequency);
        return $atan2(response_imaginary, response_real) * 180.0 / PI;
    endfunction

    function automatic void response(input real frequency);
        real wr [STATES][STATES + 1];
        real wi [STATES][STATES + 1];
        real w, factor_r, factor_i, size, swap, sum_r, sum_i;
        real xr [STATES], xi [STATES];
        int pivot;

        w = 2.0 * PI * frequency;
        for (int m = 0; m < STATES; m++) begin
            for (int n = 0; n < STATES; n++) begin
                wr[m][n] = -a[m][n];
                wi[m][n] = (m == n) ? w : 0.0;
            end
            wr[m][STATES] = b[m];
            wi[m][STATES] = 0.0;
        end

        for (int k = 0; k < STATES; k++) begin
            pivot = k;
            for (int m = k + 1; m < STATES; m++)
                if (wr[m][k] * wr[m][k] + wi[m][k] * wi[m][k] > wr[pivot][k] * wr[pivot][k] + wi[pivot][k] * wi[pivot][k])
                    pivot = m;
            size = wr[pivot][k] * wr[pivot][k] + wi[pivot][k] * wi[pivot][k];
            if (size == 0.0)
                fail($sformatf("singular phasor matrix at %g Hz", frequency));
            for (int n = 0; n <= STATES; n++) begin
                swap = wr[k][n]; wr[k][n] = wr[pivot][n]; wr[pivot][n] = swap;
                swap = wi[k][n]; wi[k][n] = wi[pivot][n]; wi[pivot][n] = swap;
            end
            for (int m = k + 1; m < STATES; m++) begin
                // factor = row m's entry over the pivot
                factor_r = (wr[m][k] * wr[k][k] + wi[m][k] * wi[k][k]) / size;
                factor_i = (wi[m][k] * wr[k][k] - wr[m][k] * wi[k][k]) / size;
                for (int n = k; n <= STATES; n++) begin
                    wr[m][n] -= factor_r * wr[k][n] - factor_i * wi[k][n];
                    wi[m][n] -= factor_r * wi[k][n] + factor_i * wr[k][n];
                end
            end
        end

        for (int m = STATES - 1; m >= 0; m--) begin
            sum_r = wr[m][STATES];
            sum_i = wi[m][STATES];
            for (int n = m + 1; n < STATES; n++) begin
                sum_r -= wr[m][n] * xr[n] - wi[m][n] * xi[n];
                sum_i -= wr[m][n] * xi[n] + wi[m][n] * xr[n];
            end
            size = wr[m][m] * wr[m][m] + wi[m][m] * wi[m][m];
            xr[m] = (sum_r * wr[m][m] + sum_i * wi[m][m]) / size;
            xi[m] = (sum_i * wr[m][m] - sum_r * wi[m][m]) / size;
        end

        response_real = d;
        response_imaginary = 0.0;
        for (int n = 0; n < STATES; n++) begin
            response_real += c[n] * xr[n];
            response_imaginary += c[n] * xi[n];
        end
    endfunction

    // Settings for a testbench: elements at a code and mode, then the matrices
    task automatic configure(input int code, input bit fast, input real temperature);
        set_elements(code, fast, temperature);
        build();
    endtask

    function automatic real input_voltage;
        return (wi > 0.0) ? x[VIN] : u_previous;
    endfunction

    // Time domain

    initial begin
        read_parameters();
        for (int n = 0; n < STATES; n++)
            x[n] = 0.0;
        u_previous = 0.0;
        out = VCM;

        // The trim and FSEL pins are static, but a new setting takes effect at once
        forever begin
            real v1, vo, vin, vt1, vt2;
            #0;
            if ($isunknown(trim))
                fail("trim code has unknown bits");
            if ($isunknown(fsel))
                fail("FSEL is unknown");
            if (ready) begin
                vin = input_voltage();
                voltages(vin, x[Q1], x[Q2], x[T1], x[T2], v1, vo, vt1, vt2);
            end
            configure(trim, fsel, TEMPERATURE);
            if (ready) begin
                x[VIN] = vin;
                charges(input_voltage(), v1, vo, vt1, vt2);
            end
            ready = 1;
            @(trim or fsel);
        end
    end

    // Power-down state: no OTA current, V1, VO and OUT at 0 V, with IN at u about VCM.
    // The input pole follows IN, and each tail sits at the mean of its OTA's inputs.
    task automatic power_down(input real u);
        x[I1] = 0.0;
        x[I2] = 0.0;
        x[VOUT] = -VCM;
        x[VIN] = (wi > 0.0) ? u : 0.0;
        charges(u, -VCM, -VCM, (u - VCM) / 2.0, -VCM);
    endtask

    always #(STEP * 1.0e9) begin
        real u, next [STATES];

        if (ready && en !== 1'b1) begin
            if (en !== 1'b0)
                fail("EN is unknown");
            u = in - VCM;
            power_down(u);
            u_previous = u;
            out = 0.0;
        end else if (ready) begin
            u = in - VCM;
            for (int m = 0; m < STATES; m++) begin
                next[m] = q[m] * (u + u_previous);
                for (int n = 0; n < STATES; n++)
                    next[m] += p[m][n] * x[n];
            end
            for (int m = 0; m < STATES; m++)
                x[m] = next[m];
            u_previous = u;
            out = VCM + d * u;
            for (int n = 0; n < STATES; n++)
                out += c[n] * x[n];
        end
    end

endmodule
