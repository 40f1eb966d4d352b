// ----------------------------------------------------------------------------
// bristdc_model.sv    real-number model of the bristdc macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module bristdc_model (
    input  logic       REF,
    input  logic       OSC,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [2:0] TRIM,
    output logic [7:0] CODE,
    output logic       DONE
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Read at time 0 from the file named by +params=FILE, one "name value"
    // a line, # starts a comment. Every name below is required once.
    //
    //   name             unit   meaning
    //   t_rst            ps     PFD reset pulse, UP width at zero gap
    //   t_evt            ps     later input edge to EVT
    //   t_pump           ps     pump charge at zero UP width, in time at I_CP
    //   q_short          fC     charge missing from a short UP pulse at I_CP(100)
    //   tau_short        ps     decay of that deficit with UP width
    //   i_cp_trim0..7    uA     pump current at each TRIM code (code 4 is I_CP)
    //   test_ratio       -      pump current with TEST high over that with TEST low
    //   c_u              fF     DAC unit capacitor
    //   c_par            fF     parasitic capacitance of TOP
    //   k_offset         units  offset branch, raised with OFS
    //   vrefdac          V      DAC reference
    //   vrst             V      TOP reset level and comparator reference
    //   v_inj            V      TOP step as the reset switch opens
    //   v_os             V      comparator input offset
    //   reset_memory     -      share of the TOP reset step left when RSTTOP opens
    //   t_cmp            ps     falling CLK_CMP to the comparator's decision
    //   t_bridge_rise    ps     logic output delay, rising
    //   t_bridge_fall    ps     logic output delay, falling
    //   t_clock_leaf     ps     logic clock tree latency to CLK_CMP
    localparam int PARAMETER_COUNT = 26;

    string parameter_names [PARAMETER_COUNT];
    real   parameter_values [PARAMETER_COUNT];
    bit    parameter_seen [PARAMETER_COUNT];

    // values in ns, uA, fC, fF and V, so that uA x ns gives fC and fC / fF gives V
    real t_rst, t_evt, t_pump, q_short, tau_short;
    real i_cp_trim [8];
    real test_ratio, c_u, c_par, c_top, vrefdac, vrst, v_inj, v_os, reset_memory;
    real t_cmp, t_bridge_rise, t_bridge_fall, t_clock_leaf;
    int  k_offset;
    bit  parameters_ready = 1'b0;

    function automatic int parameter_index(string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    function automatic real parameter_value(string name);
        return parameter_values[parameter_index(name)];
    endfunction

    initial begin : read_parameters
        string path, text, name, rest;
        reg [8*1024-1:0] raw;
        int file, count, index, line_number, cut;
        real value;

        parameter_names = '{"t_rst", "t_evt", "t_pump", "q_short", "tau_short",
                            "i_cp_trim0", "i_cp_trim1", "i_cp_trim2", "i_cp_trim3",
                            "i_cp_trim4", "i_cp_trim5", "i_cp_trim6", "i_cp_trim7",
                            "test_ratio", "c_u", "c_par", "k_offset", "vrefdac", "vrst",
                            "v_inj", "v_os", "reset_memory", "t_cmp",
                            "t_bridge_rise", "t_bridge_fall", "t_clock_leaf"};

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "bristdc_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bristdc_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(raw, file)) begin
            line_number++;
            text = raw;
            cut = -1;
            for (int i = 0; i < text.len(); i++)
                if (cut < 0 && text[i] == "#") cut = i;
            if (cut == 0)     text = "";
            else if (cut > 0) text = text.substr(0, cut - 1);
            name = "";
            count = $sscanf(text, "%s %f %s", name, value, rest);
            if (count <= 0 || name == "") continue;
            if (count != 2)
                $fatal(1, "bristdc_model: %s line %0d: expected 'name value', read '%s'",
                       path, line_number, text);
            if (value != value || value - value != 0.0)
                $fatal(1, "bristdc_model: %s line %0d: %s is not finite", path, line_number, name);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "bristdc_model: %s line %0d: unknown parameter '%s'", path, line_number, name);
            if (parameter_seen[index])
                $fatal(1, "bristdc_model: %s line %0d: %s given twice", path, line_number, name);
            parameter_values[index] = value;
            parameter_seen[index]   = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!parameter_seen[i])
                $fatal(1, "bristdc_model: %s has no value for %s", path, parameter_names[i]);

        t_rst     = parameter_value("t_rst") * 1e-3;
        t_evt     = parameter_value("t_evt") * 1e-3;
        t_pump    = parameter_value("t_pump") * 1e-3;
        q_short   = parameter_value("q_short");
        tau_short = parameter_value("tau_short") * 1e-3;
        for (int code = 0; code < 8; code++)
            i_cp_trim[code] = parameter_value($sformatf("i_cp_trim%0d", code));
        test_ratio    = parameter_value("test_ratio");
        c_u           = parameter_value("c_u");
        c_par         = parameter_value("c_par");
        k_offset      = $rtoi(parameter_value("k_offset"));
        vrefdac       = parameter_value("vrefdac");
        vrst          = parameter_value("vrst");
        v_inj         = parameter_value("v_inj");
        v_os          = parameter_value("v_os");
        reset_memory  = parameter_value("reset_memory");
        t_cmp         = parameter_value("t_cmp") * 1e-3;
        t_bridge_rise = parameter_value("t_bridge_rise") * 1e-3;
        t_bridge_fall = parameter_value("t_bridge_fall") * 1e-3;
        t_clock_leaf  = parameter_value("t_clock_leaf") * 1e-3;

        if (k_offset != parameter_value("k_offset") || k_offset < 0)
            $fatal(1, "bristdc_model: k_offset must be a whole number of units");
        if (tau_short <= 0.0 || c_u <= 0.0 || vrefdac <= 0.0 || test_ratio <= 0.0)
            $fatal(1, "bristdc_model: tau_short, c_u, vrefdac and test_ratio must be positive");
        for (int code = 0; code < 8; code++)
            if (i_cp_trim[code] <= 0.0)
                $fatal(1, "bristdc_model: i_cp_trim%0d must be positive", code);
        if (t_rst < 0.0 || t_evt < 0.0 || t_cmp < 0.0 || t_bridge_rise < 0.0 || t_bridge_fall < 0.0 || t_clock_leaf < 0.0)
            $fatal(1, "bristdc_model: delays must not be negative");

        c_top = (k_offset + 256) * c_u + c_par;
        parameters_ready = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Logic and its output bridges
    // ------------------------------------------------------------------------
    logic       clk_cmp, arm, rsttop, cmpen, ofs, done, evt;
    logic [7:0] trial, code, decision;
    logic [7:1] therm;

    sar_ctrl logic_core (
        .clk      (CLK),
        .rst_n    (RST_N),
        .evt      (evt),
        .decision (decision),
        .trim     (TRIM),
        .clk_cmp  (clk_cmp),
        .arm      (arm),
        .rsttop   (rsttop),
        .cmpen    (cmpen),
        .ofs      (ofs),
        .trial    (trial),
        .therm    (therm),
        .code     (code),
        .done     (done)
    );

    localparam int BRIDGE_COUNT = 29;

    logic [BRIDGE_COUNT-1:0] logic_out, analog_in;
    logic       clk_cmp_a, arm_a, rsttop_a, cmpen_a, ofs_a;
    logic [7:0] trial_a;
    logic [7:1] therm_a;

    assign logic_out = {clk_cmp, arm, rsttop, cmpen, ofs, trial, therm, code, done};
    assign {clk_cmp_a, arm_a, rsttop_a, cmpen_a, ofs_a, trial_a, therm_a, CODE, DONE} = analog_in;

    // transport delay, so every edge arrives and none is swallowed; CLK_CMP,
    // the top bit, is a clock leaf and takes the tree latency alone
    for (genvar bit_index = 0; bit_index < BRIDGE_COUNT; bit_index++) begin : bridge
        always @(logic_out[bit_index])
            if (bit_index == BRIDGE_COUNT - 1)
                analog_in[bit_index] <= #(t_clock_leaf) logic_out[bit_index];
            else if (logic_out[bit_index] === 1'b1)
                analog_in[bit_index] <= #(t_bridge_rise) logic_out[bit_index];
            else
                analog_in[bit_index] <= #(t_bridge_fall) logic_out[bit_index];
    end

    // ------------------------------------------------------------------------
    // PFD
    // ------------------------------------------------------------------------
    // The EVT latch is set t_evt after the later edge and cleared while ARM
    // is low, which also holds both flip-flops in reset.
    logic up, down, both;
    real  up_rise;

    initial begin
        up   = 1'b0;
        down = 1'b0;
        evt  = 1'b0;
    end

    assign both = up && down;

    always @(posedge REF)
        if (arm_a === 1'b1 && !up) begin
            up      = 1'b1;
            up_rise = $realtime;
        end

    always @(posedge OSC)
        if (arm_a === 1'b1) down = 1'b1;

    always @(posedge both) begin
        #(t_rst);
        up   = 1'b0;
        down = 1'b0;
    end

    always @(posedge both) begin
        #(t_evt);
        if (arm_a === 1'b1) evt = 1'b1;
    end

    always @(arm_a)
        if (arm_a !== 1'b1) begin
            up   = 1'b0;
            down = 1'b0;
            evt  = 1'b0;
        end

    // ------------------------------------------------------------------------
    // Pump
    // ------------------------------------------------------------------------
    // TRIM reaches the pump as the thermometer lines behind the bridges. A
    // line set that is unknown or not a thermometer code leaves the pump off.
    function automatic int trim_code(logic [7:1] lines);
        int ones = 0;
        for (int j = 1; j <= 7; j++) begin
            if (lines[j] === 1'b1) ones++;
            else if (lines[j] !== 1'b0) return -1;
        end
        for (int j = 1; j <= 7; j++)
            if (lines[j] !== (j <= ones)) return -1;
        return ones;
    endfunction

    function automatic real pump_current();
        int trim_now = trim_code(therm_a);
        if (trim_now < 0) return 0.0;
        return i_cp_trim[trim_now] * ((TEST === 1'b1) ? test_ratio : 1.0);
    endfunction

    // charge in fC for an UP pulse of the given width in ns
    function automatic real pump_charge(real width);
        real current = pump_current();
        real deficit = q_short * current / i_cp_trim[4];
        return current * (width + t_pump) - deficit * $exp(-width / tau_short);
    endfunction

    // ------------------------------------------------------------------------
    // TOP and the DAC
    // ------------------------------------------------------------------------
    // top holds the level TOP would take with the reset switch open. Charge
    // removed while RSTTOP is closed is lost, so a pulse that starts then is
    // counted from the moment the switch opens.
    real        top;
    real        rsttop_open_time;
    logic [7:0] rejected;
    logic [7:0] plate_level;
    logic       offset_level;

    initial begin
        top              = 0.0;
        rsttop_open_time = 0.0;
        rejected         = 8'h00;
        plate_level      = 8'h00;
        offset_level     = 1'b0;
        wait (parameters_ready);
        top = vrst;
    end

    function automatic real branch_step(int units);
        return vrefdac * units * c_u / c_top;
    endfunction

    // TOP as the comparator sees it, with any pulse still under way
    function automatic real top_now();
        real start;
        if (rsttop_a !== 1'b0) return vrst;
        if (up !== 1'b1) return top;
        start = (up_rise > rsttop_open_time) ? up_rise : rsttop_open_time;
        return top - pump_charge($realtime - start) / c_top;
    endfunction

    always @(negedge up) begin : pump_pulse
        real start;
        if (rsttop_a === 1'b0) begin
            start = (up_rise > rsttop_open_time) ? up_rise : rsttop_open_time;
            top   = top - pump_charge($realtime - start) / c_top;
        end
    end

    always @(rsttop_a)
        if (rsttop_a === 1'b0) begin
            top              = vrst + v_inj + reset_memory * (top - vrst);
            rsttop_open_time = $realtime;
        end

    // bit latches in the drivers
    assign decision = trial_a & ~rejected;

    for (genvar k = 0; k < 8; k++) begin : driver
        always @(trial_a[k])
            if (trial_a[k] !== 1'b1) rejected[k] = 1'b0;

        always @(decision[k]) begin
            if ((decision[k] === 1'b1) != plate_level[k])
                top = top + ((decision[k] === 1'b1) ? 1.0 : -1.0) * branch_step(1 << k);
            plate_level[k] = (decision[k] === 1'b1);
        end
    end

    always @(ofs_a) begin
        if ((ofs_a === 1'b1) != offset_level)
            top = top + ((ofs_a === 1'b1) ? 1.0 : -1.0) * branch_step(k_offset);
        offset_level = (ofs_a === 1'b1);
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The clock gate samples CMPEN at the falling edge. ABOVE sets only the
    // latch of the active trial, the lowest trial line that is up.
    always @(negedge clk_cmp_a)
        if (cmpen_a === 1'b1) begin : compare
            int active;
            #(t_cmp);
            if (top_now() - vrst - v_os > 0.0) begin
                active = -1;
                for (int k = 0; k < 8; k++)
                    if (trial_a[k] === 1'b1 && (k == 0 || trial_a[k - 1] !== 1'b1))
                        active = k;
                if (active >= 0) rejected[active] = 1'b1;
            end
        end

endmodule
