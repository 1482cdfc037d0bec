#pragma once

#include <string>
#include <vector>

namespace stackarc::csm {

enum class Channel { n, p };

// n-th power law of Sakurai and Newton with a smooth gate drive, body effect, DIBL and lambda in
// both regions. ID0 is the current at Vgs = Vds = VDD with the source at its rail, and VD0 the
// saturation voltage at Vgs = VDD, as the paper defines them.
struct Law {
    double vth0 = 0.45;    // V
    double gamma = 0;      // V^0.5
    double phi = 0.8;      // V, fixed
    double eta = 0;        // DIBL, V/V
    double eta_b = 0;      // growth of DIBL with the source's rise over the bulk, 1/V
    double n_s = 1.5;      // subthreshold slope factor of the gate drive
    double n = 1.5;        // velocity-saturation index
    double id0 = 1e-4;     // A
    double vd0 = 0.5;      // V
    double m = 0.8;
    double lambda = 0;     // 1/V
    double i_limit = 0;    // A; 0 when the law has no current-limit factor
    double k_limit = 2;
    // Subthreshold term of a device law, after the second reference: a current that grows as
    // exp((Vgs - VTHw) / (sub_n vT)) below VTHw and levels off at 10^sub_log_i0 above it, while the
    // strong-inversion current is cut sub_cut slopes below VTHw. VTHw takes the same body effect and
    // DIBL as VTH. sub_n = 0 leaves the law without it.
    double sub_log_i0 = -9;
    double sub_vth = 0.4;   // V
    double sub_n = 0;
    double sub_cut = 4;
};

struct Bias {
    double vdd = 1.8;
    double temp_c = 25;
    double thermal_v() const;
};

// Current from drain to source for an NMOS, source to drain for a PMOS, with node voltages taken
// against ground. The bulk is at the channel's own rail. A reversed device conducts backwards.
double law_current(const Law& law, Channel channel, const Bias& bias, double vg, double vd, double vs);

// The same law for ngspice: B voltage sources on helper nodes named from `prefix` (the drain-source
// and source-bulk voltages, the gate drive and the log of x, against node 0) and the expression of
// the current in terms of them. Node voltages come as expressions (such as "v(in)"). A PMOS is
// mirrored about `supply`, an expression of the supply node (VDD as a number when empty), while its
// normalisation stays at the corner's VDD. Every voltage-dependent term is clamped.
struct LawText {
    std::string helpers;  // B-source cards, one a line
    std::string current;  // expression of the current in the law's sense
};
LawText law_text(const Law& law, Channel channel, const Bias& bias, const std::string& vg, const std::string& vd,
                 const std::string& vs, const std::string& supply, const std::string& prefix);

// Parameters in a fixed order, for the fit and the JSON files
std::vector<std::string> law_parameter_names();
std::vector<double> law_parameters(const Law& law);
Law law_from_parameters(const std::vector<double>& values);

}  // namespace stackarc::csm
