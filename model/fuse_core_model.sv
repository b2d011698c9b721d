`timescale 1ns/1ps

// one column's read path as equations, shared by the eight columns of the core model
module read_path;

    // bitline clamp and cell
    real clamp_fuse_v;
    real clamp_reference_v;
    real select_ohm;
    real replica_ohm;
    real trip_resistor_ohm;
    real intact_fuse_ohm;
    real blown_fuse_ohm;

    // shunt and copy
    real bleed_less_ib1_fuse_a;
    real bleed_less_ib1_reference_a;
    real copy_ratio_fuse;
    real copy_ratio_reference;
    real copy_level_fuse_v;
    real copy_level_reference_v;
    real output_fuse_ohm;
    real output_reference_ohm;

    // sense nodes and latch
    real load_fuse_ohm;
    real load_reference_ohm;
    real settled_fraction_fuse;
    real settled_fraction_reference;

    // delays
    real decode_ns;
    real wordline_ns;
    real settle_ns;
    real strobe_ns;
    real done_ns;
    real hold_ns;
    real timeout_ns;
    real wake_ns;

    localparam int parameter_count = 27;

    // index of the parameter that was set, or -1 for an unknown name
    function automatic int assign_parameter(input string name, input real value);
        assign_parameter = -1;
        if (name == "clamp_fuse_v") begin clamp_fuse_v = value; assign_parameter = 0; end
        else if (name == "clamp_reference_v") begin clamp_reference_v = value; assign_parameter = 1; end
        else if (name == "select_ohm") begin select_ohm = value; assign_parameter = 2; end
        else if (name == "replica_ohm") begin replica_ohm = value; assign_parameter = 3; end
        else if (name == "trip_resistor_ohm") begin trip_resistor_ohm = value; assign_parameter = 4; end
        else if (name == "intact_fuse_ohm") begin intact_fuse_ohm = value; assign_parameter = 5; end
        else if (name == "blown_fuse_ohm") begin blown_fuse_ohm = value; assign_parameter = 6; end
        else if (name == "bleed_less_ib1_fuse_a") begin bleed_less_ib1_fuse_a = value; assign_parameter = 7; end
        else if (name == "bleed_less_ib1_reference_a") begin bleed_less_ib1_reference_a = value; assign_parameter = 8; end
        else if (name == "copy_ratio_fuse") begin copy_ratio_fuse = value; assign_parameter = 9; end
        else if (name == "copy_ratio_reference") begin copy_ratio_reference = value; assign_parameter = 10; end
        else if (name == "copy_level_fuse_v") begin copy_level_fuse_v = value; assign_parameter = 11; end
        else if (name == "copy_level_reference_v") begin copy_level_reference_v = value; assign_parameter = 12; end
        else if (name == "output_fuse_ohm") begin output_fuse_ohm = value; assign_parameter = 13; end
        else if (name == "output_reference_ohm") begin output_reference_ohm = value; assign_parameter = 14; end
        else if (name == "load_fuse_ohm") begin load_fuse_ohm = value; assign_parameter = 15; end
        else if (name == "load_reference_ohm") begin load_reference_ohm = value; assign_parameter = 16; end
        else if (name == "settled_fraction_fuse") begin settled_fraction_fuse = value; assign_parameter = 17; end
        else if (name == "settled_fraction_reference") begin settled_fraction_reference = value; assign_parameter = 18; end
        else if (name == "decode_ns") begin decode_ns = value; assign_parameter = 19; end
        else if (name == "wordline_ns") begin wordline_ns = value; assign_parameter = 20; end
        else if (name == "settle_ns") begin settle_ns = value; assign_parameter = 21; end
        else if (name == "strobe_ns") begin strobe_ns = value; assign_parameter = 22; end
        else if (name == "done_ns") begin done_ns = value; assign_parameter = 23; end
        else if (name == "hold_ns") begin hold_ns = value; assign_parameter = 24; end
        else if (name == "timeout_ns") begin timeout_ns = value; assign_parameter = 25; end
        else if (name == "wake_ns") begin wake_ns = value; assign_parameter = 26; end
    endfunction

    // lines of "name value", with # comments; every parameter exactly once
    task automatic load(input string file_name);
        int stream;
        int fields;
        int index;
        string line;
        string name;
        string rest;
        real value;
        bit [parameter_count-1:0] given;
        stream = $fopen(file_name, "r");
        if (stream == 0)
            $fatal(1, "read_path: cannot open the parameter file %s", file_name);
        given = 0;
        while ($fgets(line, stream)) begin
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "read_path: %s has no single number for %s", file_name, name);
            index = assign_parameter(name, value);
            if (index < 0)
                $fatal(1, "read_path: %s names an unknown parameter %s", file_name, name);
            if (given[index])
                $fatal(1, "read_path: %s gives %s twice", file_name, name);
            given[index] = 1;
        end
        $fclose(stream);
        if ($countones(given) != parameter_count)
            $fatal(1, "read_path: %s gives %0d of the %0d parameters", file_name, $countones(given), parameter_count);
        if (select_ohm < 0 || replica_ohm < 0 || trip_resistor_ohm <= 0 || load_fuse_ohm <= 0 ||
                load_reference_ohm <= 0 || copy_ratio_fuse <= 0 || copy_ratio_reference <= 0 ||
                output_fuse_ohm <= 0 || output_reference_ohm <= 0 || clamp_fuse_v <= 0 || clamp_reference_v <= 0 ||
                settled_fraction_fuse <= 0 || settled_fraction_reference <= 0)
            $fatal(1, "read_path: %s holds a resistance, ratio, level or fraction that is not positive", file_name);
    endtask

    // cell current at the clamp voltage
    function automatic real cell_current(input real fuse_ohm);
        cell_current = clamp_fuse_v / (fuse_ohm + select_ohm);
    endfunction

    function automatic real reference_current();
        reference_current = clamp_reference_v / (trip_resistor_ohm + replica_ohm);
    endfunction

    // a copy of the shunt current into its load; the copy's output resistance pulls the copy as the sense node
    // moves away from the level at which the ratio was taken
    function automatic real sense_level(input real shunt, input real ratio, input real level, input real output_ohm,
            input real load_ohm);
        sense_level = load_ohm * (shunt / ratio + level / output_ohm) / (1.0 + load_ohm / output_ohm);
    endfunction

    function automatic real sense_fuse(input real fuse_ohm);
        sense_fuse = sense_level(cell_current(fuse_ohm) + bleed_less_ib1_fuse_a, copy_ratio_fuse, copy_level_fuse_v,
            output_fuse_ohm, load_fuse_ohm);
    endfunction

    function automatic real sense_reference();
        sense_reference = sense_level(reference_current() + bleed_less_ib1_reference_a, copy_ratio_reference,
            copy_level_reference_v, output_reference_ohm, load_reference_ohm);
    endfunction

    // the latch compares the two sense nodes as far as each has settled when it decides; a blown fuse reads 1
    function automatic bit blown(input real fuse_ohm);
        blown = settled_fraction_reference * sense_reference() > settled_fraction_fuse * sense_fuse(fuse_ohm);
    endfunction

    // clock edge to the latch decision, and to dvalid
    function automatic real decision_ns();
        decision_ns = decode_ns + wordline_ns + settle_ns + strobe_ns;
    endfunction

    function automatic real access_ns();
        access_ns = decision_ns() + done_ns;
    endfunction

endmodule

module fuse_core_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rd,
    input  logic [3:0] a,
    output logic [7:0] dout,
    output logic       dvalid
);

    // reads that end by the time-out, with dvalid left low, set hierarchically by a bench
    int failing_reads = 0;

    read_path path();

    // cell resistances of the 16 x 8 array, without the select device
    real fuse_ohm [0:15][0:7];

    string pattern_path;
    string parameter_path;
    real uniform_ohm;

    // pattern lines of "word bits", bits 7 to 0, 1 for a blown fuse
    task automatic load_pattern(input string file_name);
        int stream;
        int fields;
        int word;
        string line;
        string first;
        string text;
        string rest;
        logic [7:0] bits;
        bit [15:0] given;
        stream = $fopen(file_name, "r");
        if (stream == 0)
            $fatal(1, "fuse_core_model: cannot open the pattern file %s", file_name);
        given = 0;
        while ($fgets(line, stream)) begin
            fields = $sscanf(line, "%s", first);
            if (fields <= 0 || first.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%d %s %s", word, text, rest);
            if (fields != 2 || word < 0 || word > 15 || text.len() != 8)
                $fatal(1, "fuse_core_model: unreadable pattern line '%s' in %s", line, file_name);
            for (int k = 0; k < 8; k++) begin
                if (text[k] != "0" && text[k] != "1")
                    $fatal(1, "fuse_core_model: unreadable pattern line '%s' in %s", line, file_name);
                bits[7 - k] = text[k] == "1";
            end
            if (given[word])
                $fatal(1, "fuse_core_model: %s gives word %0d twice", file_name, word);
            given[word] = 1;
            for (int column = 0; column < 8; column++)
                fuse_ohm[word][column] = bits[column] ? path.blown_fuse_ohm : path.intact_fuse_ohm;
        end
        $fclose(stream);
        if (given != 16'hffff)
            $fatal(1, "fuse_core_model: %s does not give all 16 words", file_name);
    endtask

    initial begin
        if (!$value$plusargs("model_parameters=%s", parameter_path))
            parameter_path = "model/parameters_tt.txt";
        if (!$value$plusargs("pattern=%s", pattern_path))
            pattern_path = "tests/cases/pattern.txt";
        path.load(parameter_path);
        load_pattern(pattern_path);
        // every cell at one resistance, for a trip search on the model
        if ($value$plusargs("fuse_ohm=%f", uniform_ohm))
            foreach (fuse_ohm[word, column])
                fuse_ohm[word][column] = uniform_ohm;
    end

    function automatic logic [7:0] decide(input logic [3:0] word);
        for (int column = 0; column < 8; column++)
            decide[column] = path.blown(fuse_ohm[word][column]);
    endfunction

    // power enable
    realtime awake_at;
    int epoch = 0;
    bit busy = 0;

    initial begin
        dout = 0;
        dvalid = 0;
    end

    always @(en) begin
        epoch++;
        busy = 0;
        dout = 0;
        dvalid = 0;
        if (en === 1'b1)
            awake_at = $realtime;
    end

    // a read from its start edge to dvalid, or to the time-out; clock edges during a read start nothing
    int read_epoch;
    logic [3:0] read_address;
    bit early;
    bit failing;

    always @(posedge clk) begin
        if (en === 1'b1 && rd === 1'b1 && !busy) begin
            read_epoch = epoch;
            read_address = a;
            early = $realtime - awake_at < path.wake_ns;
            failing = failing_reads > 0;
            if (failing)
                failing_reads--;
            busy = 1;
            #(path.decision_ns());
            if (read_epoch == epoch) begin
                if (failing) begin
                    #(path.timeout_ns - path.strobe_ns);
                    if (read_epoch == epoch)
                        busy = 0;
                end else begin
                    dout = early ? 8'bx : decide(read_address);
                    #(path.done_ns);
                    if (read_epoch == epoch) begin
                        dvalid = 1;
                        busy = 0;
                    end
                end
            end
        end
    end

    // dvalid clears a hold time after the next edge, whatever rd is
    int hold_epoch;

    always @(posedge clk) begin
        if (en === 1'b1 && dvalid) begin
            hold_epoch = epoch;
            #(path.hold_ns);
            if (hold_epoch == epoch)
                dvalid = 0;
        end
    end

endmodule
