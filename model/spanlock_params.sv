`timescale 1ns / 1fs

// Block parameters of one corner, read at run time from the flat file that
// scripts/params.py writes (one "name value" pair a line, times in ns,
// frequencies in MHz, shares and fractions bare, lines starting with # skipped).
package spanlock_params;

    real f_ref_mhz;
    real vdd;
    real ref_p_delay_ns;
    real ref_n_delay_ns;
    real pfd_reset_ns;
    real pfd_wide_ns;
    real pfd2_wide_ns;
    real divider_step_ns;
    real pgen_ks_up[8];
    real pgen_ks_dn[8];
    real pgen_offset_up_ns[8];
    real pgen_offset_dn_ns[8];
    real pgen_end_ns;
    real ring_f_mhz;
    real ring_trim;
    real ring_fine;
    real ring_frac;
    real ring_coarse_step_ppm;
    real ring_fine_step_ppm;
    real ring_first_edge_err_ns;
    real r_i_up;
    real r_i_dn;
    real r_d_up;
    real r_d_dn;
    real d_over_t;
    real filter_pole1_mhz;
    real filter_pole2_mhz;
    real kt_mhz_per_ns_n6;
    real kt_mhz_per_ns_n12;
    real f_n6_mhz;
    real f_n12_mhz;
    real center_span_low_pct;
    real center_span_high_pct;
    real band_mid_mhz[16];
    real ring_base_units;

    // settled current of every bias sink, uA
    localparam real sink_ua = 10.0;

    // scale factors for the model's own sweeps, 1 unless a run sets them
    real line_scale = 1.0;
    real ring_offset_ppm = 0.0;
    real main_offset_ppm = 0.0;
    real kt_scale = 1.0;

    int missing;

    function automatic void set(string name, real value);
        if (name == "f_ref_mhz") f_ref_mhz = value;
        else if (name == "vdd") vdd = value;
        else if (name == "ref_p_delay_ns") ref_p_delay_ns = value;
        else if (name == "ref_n_delay_ns") ref_n_delay_ns = value;
        else if (name == "pfd_reset_ns") pfd_reset_ns = value;
        else if (name == "pfd_wide_ns") pfd_wide_ns = value;
        else if (name == "pfd2_wide_ns") pfd2_wide_ns = value;
        else if (name == "divider_step_ns") divider_step_ns = value;
        else if (name == "pgen_end_ns") pgen_end_ns = value;
        else if (name == "ring_f_mhz") ring_f_mhz = value;
        else if (name == "ring_trim") ring_trim = value;
        else if (name == "ring_fine") ring_fine = value;
        else if (name == "ring_frac") ring_frac = value;
        else if (name == "ring_coarse_step_ppm") ring_coarse_step_ppm = value;
        else if (name == "ring_fine_step_ppm") ring_fine_step_ppm = value;
        else if (name == "ring_first_edge_err_ns") ring_first_edge_err_ns = value;
        else if (name == "r_i_up") r_i_up = value;
        else if (name == "r_i_dn") r_i_dn = value;
        else if (name == "r_d_up") r_d_up = value;
        else if (name == "r_d_dn") r_d_dn = value;
        else if (name == "d_over_t") d_over_t = value;
        else if (name == "filter_pole1_mhz") filter_pole1_mhz = value;
        else if (name == "filter_pole2_mhz") filter_pole2_mhz = value;
        else if (name == "kt_mhz_per_ns_n6") kt_mhz_per_ns_n6 = value;
        else if (name == "kt_mhz_per_ns_n12") kt_mhz_per_ns_n12 = value;
        else if (name == "f_n6_mhz") f_n6_mhz = value;
        else if (name == "f_n12_mhz") f_n12_mhz = value;
        else if (name == "center_span_low_pct") center_span_low_pct = value;
        else if (name == "center_span_high_pct") center_span_high_pct = value;
        else if (name == "ring_base_units") ring_base_units = value;
        else begin
            for (int band = 0; band < 16; band++)
                if (name == $sformatf("band_%0d_mid_mhz", band)) begin
                    band_mid_mhz[band] = value;
                    return;
                end
            for (int code = 0; code < 8; code++) begin
                if (name == $sformatf("pgen_ks_up_c%0d", code)) begin
                    pgen_ks_up[code] = value;
                    return;
                end
                if (name == $sformatf("pgen_ks_dn_c%0d", code)) begin
                    pgen_ks_dn[code] = value;
                    return;
                end
                if (name == $sformatf("pgen_offset_up_ns_c%0d", code)) begin
                    pgen_offset_up_ns[code] = value;
                    return;
                end
                if (name == $sformatf("pgen_offset_dn_ns_c%0d", code)) begin
                    pgen_offset_dn_ns[code] = value;
                    return;
                end
            end
            $display("params: unknown name %s ignored", name);
        end
    endfunction

    // Every value starts as -1e30 so that a name left out of the file is found.
    function automatic int load(string path);
        int fd, count, got;
        string name, line;
        real value;
        real unset;

        unset = -1e30;
        f_ref_mhz = unset; vdd = unset; ref_p_delay_ns = unset; ref_n_delay_ns = unset;
        pfd_reset_ns = unset; pfd_wide_ns = unset; pfd2_wide_ns = unset; divider_step_ns = unset;
        pgen_end_ns = unset; ring_f_mhz = unset;
        ring_trim = unset; ring_fine = unset; ring_frac = unset;
        ring_coarse_step_ppm = unset; ring_fine_step_ppm = unset;
        ring_first_edge_err_ns = unset; r_i_up = unset; r_i_dn = unset;
        r_d_up = unset; r_d_dn = unset; d_over_t = unset;
        filter_pole1_mhz = unset; filter_pole2_mhz = unset;
        kt_mhz_per_ns_n6 = unset; kt_mhz_per_ns_n12 = unset; f_n6_mhz = unset; f_n12_mhz = unset;
        center_span_low_pct = unset; center_span_high_pct = unset; ring_base_units = unset;
        for (int band = 0; band < 16; band++) band_mid_mhz[band] = unset;
        for (int code = 0; code < 8; code++) begin
            pgen_ks_up[code] = unset;
            pgen_ks_dn[code] = unset;
            pgen_offset_up_ns[code] = unset;
            pgen_offset_dn_ns[code] = unset;
        end

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("params: cannot open %s", path);
            return -1;
        end
        count = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            got = $sscanf(line, "%s %f", name, value);
            if (got == 2) begin
                set(name, value);
                count++;
            end else begin
                $display("params: unreadable line after %0d values in %s", count, path);
                $fclose(fd);
                return -1;
            end
        end
        $fclose(fd);

        missing = 0;
        check("f_ref_mhz", f_ref_mhz); check("vdd", vdd);
        check("ref_p_delay_ns", ref_p_delay_ns); check("ref_n_delay_ns", ref_n_delay_ns);
        check("pfd_reset_ns", pfd_reset_ns); check("pfd_wide_ns", pfd_wide_ns);
        check("pfd2_wide_ns", pfd2_wide_ns);
        check("divider_step_ns", divider_step_ns);
        check("pgen_end_ns", pgen_end_ns);
        for (int code = 0; code < 8; code++) begin
            check($sformatf("pgen_ks_up_c%0d", code), pgen_ks_up[code]);
            check($sformatf("pgen_ks_dn_c%0d", code), pgen_ks_dn[code]);
            check($sformatf("pgen_offset_up_ns_c%0d", code), pgen_offset_up_ns[code]);
            check($sformatf("pgen_offset_dn_ns_c%0d", code), pgen_offset_dn_ns[code]);
        end
        check("ring_f_mhz", ring_f_mhz); check("ring_trim", ring_trim);
        check("ring_fine", ring_fine); check("ring_frac", ring_frac);
        check("ring_coarse_step_ppm", ring_coarse_step_ppm);
        check("ring_fine_step_ppm", ring_fine_step_ppm);
        check("ring_first_edge_err_ns", ring_first_edge_err_ns);
        check("r_i_up", r_i_up); check("r_i_dn", r_i_dn);
        check("r_d_up", r_d_up); check("r_d_dn", r_d_dn); check("d_over_t", d_over_t);
        check("filter_pole1_mhz", filter_pole1_mhz); check("filter_pole2_mhz", filter_pole2_mhz);
        check("kt_mhz_per_ns_n6", kt_mhz_per_ns_n6); check("kt_mhz_per_ns_n12", kt_mhz_per_ns_n12);
        check("f_n6_mhz", f_n6_mhz); check("f_n12_mhz", f_n12_mhz);
        check("center_span_low_pct", center_span_low_pct);
        check("center_span_high_pct", center_span_high_pct);
        check("ring_base_units", ring_base_units);
        for (int band = 0; band < 16; band++)
            check($sformatf("band_%0d_mid_mhz", band), band_mid_mhz[band]);
        return missing == 0 ? count : -1;
    endfunction

    // Free-running integrating ring; the line's stages follow the same trim
    function automatic real ring_mhz(int trim, int fine);
        return ring_f_mhz * (1.0 + ring_offset_ppm * 1e-6)
            * (1.0 + ring_coarse_step_ppm * 1e-6 * (trim - ring_trim))
            * (1.0 + ring_fine_step_ppm * 1e-6 * (fine - ring_fine - ring_frac));
    endfunction

    // Ring or line on a bias sink at ib uA. The bias scales the base mirror and
    // every trim unit alike, so f = f_settled (ib/sink_ua)^s with
    // s = d ln f / d ln I = coarse step x (base units + trim).
    function automatic real ring_mhz_biased(int trim, int fine, real ib);
        real sensitivity;
        if (ib <= 0.0) return 0.0;
        sensitivity = ring_coarse_step_ppm * 1e-6 * (ring_base_units + trim);
        return ring_mhz(trim, fine) * (ib / sink_ua) ** sensitivity;
    endfunction

    function automatic void check(string name, real value);
        if (value < -1e29) begin
            $display("params: %s missing", name);
            missing++;
        end
    endfunction

endpackage
