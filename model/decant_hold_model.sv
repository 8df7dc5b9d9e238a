// ======================================================================
// decant_hold_model.sv  Real-number model of the trimmed hold
// ======================================================================

`timescale 1ns/1ps

module decant_hold_model (
    input  real        vin,
    input  real        vcm,
    input  logic       p1e,
    input  logic       p1r,
    input  logic       p2,
    input  logic       strobe,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       pd,
    output real        vout,
    output logic       cmp
);

    // ------------------------------------------------------------------
    // Parameters, from block runs at the sample's corner and seed
    // ------------------------------------------------------------------

    real vdd         = 1.8;     // V
    real offset      = 0.0;     // x - VCM at code 32, half cell off, vout at VCM (V)
    real trim [64];             // trim level of each code, half cell off (V)
    real half_step   = 0.0;     // trim level added by the half cell (V)
    real gain        = 3162.0;  // gain A as the held value sees it
    real open_gain   = 3162.0;  // dc open-loop gain, for the search
    real gbw         = 15.0e6;  // Hz
    real beta        = 0.87;    // Cs/(Cs + Cx), for the loop bandwidth
    real held_beta   = 0.87;    // x - VCM over the held error it gives
    real pedestal    = 0.0;     // S_x step referred to vout (V)
    real latch       = 0.0;     // vout - VCM at which the latch changes (V)
    real latch_sense = 1.0;     // +1 when cmp = 1 means vout below the threshold
    real wake        = 0.0;     // lpd falling to the first settled hold (ns)

    // 1 ns steps are far below the hold's time constants
    localparam realtime STEP = 1.0;
    localparam real     PI   = 3.14159265358979;

    // Parameter file lines are "name value", in mV, MHz or plain numbers
    task automatic load(input string path);
        integer handle, index, status;
        string  name;
        real    value;

        foreach (trim[i])
            trim[i] = 0.0;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "decant_hold_model: cannot open %s", path);
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%s %f\n", name, value);
            if (status != 2)
                $fatal(1, "decant_hold_model: unreadable line in %s", path);
            if ($sscanf(name, "trim_%d_mv", index) == 1 && index >= 0 && index < 64)
                trim[index] = value * 1e-3;
            else if (name == "vdd_v")
                vdd = value;
            else if (name == "offset_mv")
                offset = value * 1e-3;
            else if (name == "half_mv")
                half_step = value * 1e-3;
            else if (name == "gain")
                gain = value;
            else if (name == "open_gain")
                open_gain = value;
            else if (name == "gbw_mhz")
                gbw = value * 1e6;
            else if (name == "beta")
                beta = value;
            else if (name == "held_beta")
                held_beta = value;
            else if (name == "pedestal_mv")
                pedestal = value * 1e-3;
            else if (name == "latch_mv")
                latch = value * 1e-3;
            else if (name == "latch_sense")
                latch_sense = value;
            else if (name == "wake_us")
                wake = value * 1e3;
            else
                $fatal(1, "decant_hold_model: unknown parameter %s", name);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------------
    // Held-value and calibration equations
    // ------------------------------------------------------------------

    // OTA input error x - VCM with vout at VCM: untrimmed offset less the
    // trim level of the code and of the half cell
    function automatic real residual();
        return offset - trim[code] - (half ? half_step : 0.0);
    endfunction

    // vout = vin + (Vos - Vtrim)/held_beta + Vped - (vin - VCM)/(A beta)
    function automatic real held(input real sample);
        return sample + residual() / held_beta + pedestal - (sample - vcm) / (gain * beta);
    endfunction

    // Closed-loop time constant of the hold, and the open-loop pole
    function automatic real tau_hold();
        return 1.0 / (2.0 * PI * beta * gbw);
    endfunction

    function automatic real tau_open();
        return open_gain / (2.0 * PI * gbw);
    endfunction

    // ------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------

    // The bottom plate opens first, so the charge on x fixes the sample
    real     sample = 0.55;
    real     start  = 0.55;
    realtime since  = 0.0;

    always @(negedge p1e)
        sample = vin;

    always @(p1r or p2) begin
        start = vout;
        since = $realtime;
    end

    // S_r closed: vout is pulled to x, which S_x holds at VCM. S_f closed:
    // the hold settles towards its held value. Both open: the OTA
    // integrates its residual from wherever vout was left.
    function automatic real settle(input real target, input real tau);
        return target + (start - target) * $exp(-($realtime - since) * 1e-9 / tau);
    endfunction

    // In power-down vout is pulled to vss, and it stays there until the
    // bias has restarted, wake after pd falls
    realtime woke = -1.0e9;

    always @(negedge pd)
        woke = $realtime;

    initial vout = 0.55;

    always #STEP begin
        if (pd || $realtime - woke < wake) begin
            start = 0.0;
            since = $realtime;
            vout  = 0.0;
        end else if (p1r)
            vout = settle(vcm, tau_hold());
        else if (p2)
            vout = settle(held(sample), tau_hold());
        else
            vout = settle(vcm + open_gain * residual(), tau_open());
        if (vout > vdd)
            vout = vdd;
        if (vout < 0.0)
            vout = 0.0;
    end

    // ------------------------------------------------------------------
    // Latch
    // ------------------------------------------------------------------

    initial cmp = 1'b0;

    always @(posedge strobe)
        cmp <= (latch_sense > 0.0) ? (vout - vcm < latch) : (vout - vcm > latch);

endmodule
