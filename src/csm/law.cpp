#include "csm/law.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace stackarc::csm {

namespace {

constexpr double kBoltzmannOverCharge = 8.617333262e-5;  // V/K
constexpr double kSoftplusKnee = 40;                    // exp() argument beyond which softplus is linear
constexpr double kLogKnee = 30;                         // below -30, ln(softplus(u)) is u to within 1e-13
constexpr double kLogXReach = 3;                        // ln x never passes this, x being near 1 at full drive
constexpr double kSaturationFloor = 2;                  // VDSAT never falls below this many thermal voltages
// Vds is clamped at half a supply past the rail, not at the rail itself: a clamp that ends exactly
// at a rail has no slope there, and ngspice's first Newton step from 0 V then met a singular matrix.
constexpr double kDrainReach = 1.5;

double softplus(double u) { return std::log1p(std::exp(std::min(u, kSoftplusKnee))) + std::max(u - kSoftplusKnee, 0.0); }

double logistic(double u) { return 1 / (1 + std::exp(std::min(-u, kSoftplusKnee))); }

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    std::string text = buffer;
    return value < 0 ? "(" + text + ")" : text;
}

std::string clamp(const std::string& value, double low, double high) {
    return "min(max(" + value + "," + number(low) + ")," + number(high) + ")";
}

}  // namespace

double Bias::thermal_v() const { return kBoltzmannOverCharge * (temp_c + 273.15); }

// DEVICE FRAME
// Both channels are evaluated as an NMOS whose bulk is at 0: a PMOS's voltages are taken from VDD
// down. The lower channel end is the source, so a reversed device conducts backwards.
double law_current(const Law& law, Channel channel, const Bias& bias, double vg, double vd, double vs) {
    const double vdd = bias.vdd;
    if (channel == Channel::p) {
        vg = vdd - vg;
        vd = vdd - vd;
        vs = vdd - vs;
    }
    double sign = vd >= vs ? 1.0 : -1.0;
    double low = std::min(vd, vs), high = std::max(vd, vs);
    double vgs = vg - low;
    double vds = std::clamp(high - low, 0.0, kDrainReach * vdd);
    double vsb = std::clamp(low, 0.0, vdd);

    double vt = bias.thermal_v();
    double slope = law.n_s * vt;
    double vth = law.vth0 + law.gamma * (std::sqrt(law.phi + vsb) - std::sqrt(law.phi)) - (law.eta + law.eta_b * vsb) * vds;
    double drive = slope * softplus((vgs - vth) / slope);
    double drive_ref = slope * softplus((vdd - law.vth0 + law.eta * vdd) / slope);
    double x = drive / drive_ref;

    double isat = law.id0 * std::pow(x, law.n);
    if (law.i_limit > 0) isat /= std::pow(1 + std::pow(isat / law.i_limit, law.k_limit), 1 / law.k_limit);
    double vdsat = std::hypot(law.vd0 * std::pow(x, law.m), kSaturationFloor * vt);
    double r = std::min(vds / vdsat, 1.0);
    double strong = isat * (2 - r) * r * (1 + law.lambda * vds) / (1 + law.lambda * vdd);
    if (law.sub_n <= 0) return sign * strong;

    // SUBTHRESHOLD TERM
    double vth_weak = law.sub_vth + (vth - law.vth0);
    double u_weak = (vgs - vth_weak) / (law.sub_n * vt);
    double weak = std::pow(10.0, law.sub_log_i0) * logistic(u_weak) * (1 - std::exp(-vds / vt));
    return sign * (strong * logistic(u_weak + law.sub_cut) + weak);
}

LawText law_text(const Law& law, Channel channel, const Bias& bias, const std::string& vg_node, const std::string& vd_node,
                 const std::string& vs_node, const std::string& supply, const std::string& prefix) {
    const double vdd = bias.vdd;
    std::string vg = vg_node, vd = vd_node, vs = vs_node;
    if (channel == Channel::p) {
        std::string top = supply.empty() ? number(vdd) : supply;
        vg = "(" + top + "-" + vg_node + ")";
        vd = "(" + top + "-" + vd_node + ")";
        vs = "(" + top + "-" + vs_node + ")";
    }
    // HELPER NODES
    // ngspice differentiates a B-source's whole expression, and nested repeats of the same terms
    // made that the cost of a run, so the shared terms sit on nodes of their own.
    LawText text;
    std::string node_vds = prefix + "_vds", node_vsb = prefix + "_vsb", node_vgs = prefix + "_vgs", node_lx = prefix + "_lx";
    std::string low = "min(" + vd + "," + vs + ")";
    text.helpers += "B" + node_vds + " " + node_vds + " 0 V = " + clamp("abs(" + vd + "-" + vs + ")", 0, kDrainReach * vdd) + "\n";
    text.helpers += "B" + node_vsb + " " + node_vsb + " 0 V = " + clamp(low, 0, vdd) + "\n";
    text.helpers += "B" + node_vgs + " " + node_vgs + " 0 V = " + vg + "-" + low + "\n";
    // a helper node takes any value between Newton iterations, so the terms with a limited domain
    // clamp it again
    std::string vds = "max(v(" + node_vds + "),0)", vsb = "max(v(" + node_vsb + "),0)", vgs = "v(" + node_vgs + ")",
                lx = "min(v(" + node_lx + ")," + number(kLogXReach) + ")";

    double vt = bias.thermal_v();
    double slope = law.n_s * vt;
    std::string vth = "(" + number(law.vth0) + "+" + number(law.gamma) + "*(sqrt(" + number(law.phi) + "+" + vsb + ")-" +
                      number(std::sqrt(law.phi)) + ")-(" + number(law.eta) + "+" + number(law.eta_b) + "*" + vsb + ")*" + vds + ")";
    std::string u = "((" + vgs + "-" + vth + ")/" + number(slope) + ")";
    // ln x, with ln(softplus(u)) taken as u far below threshold, where softplus(u) is exp(u)
    double drive_ref = slope * softplus((vdd - law.vth0 + law.eta * vdd) / slope);
    std::string log_softplus = "(" + u + "<" + number(-kLogKnee) + "?" + u + ":ln(ln(1+exp(min(" + u + "," +
                               number(kSoftplusKnee) + ")))+max(" + u + "-" + number(kSoftplusKnee) + ",0)))";
    text.helpers += "B" + node_lx + " " + node_lx + " 0 V = " + number(std::log(slope / drive_ref)) + "+" + log_softplus + "\n";

    // CURRENT
    // The limit is written in logs: pow(u, k) with k below 1 has an infinite slope at u = 0, which
    // Newton reaches when a helper node swings far below threshold between iterations.
    std::string log_isat = "(" + number(std::log(law.id0)) + "+" + number(law.n) + "*" + lx + ")";
    std::string isat = "exp(" + log_isat + ")";
    if (law.i_limit > 0) {
        std::string z = "(" + number(law.k_limit) + "*(" + log_isat + "-" + number(std::log(law.i_limit)) + "))";
        std::string softplus = "(" + z + ">" + number(kSoftplusKnee) + "?" + z + ":ln(1+exp(" + z + ")))";
        isat = "exp(" + log_isat + "-" + number(1 / law.k_limit) + "*" + softplus + ")";
    }
    std::string vdsat = "sqrt(" + number(law.vd0 * law.vd0) + "*exp(" + number(2 * law.m) + "*" + lx + ")+" +
                        number(std::pow(kSaturationFloor * vt, 2)) + ")";
    std::string r = "min(" + vds + "/" + vdsat + ",1)";
    std::string sign = "(" + vd + ">=" + vs + "?1:-1)";
    std::string strong = isat + "*(2-" + r + ")*" + r + "*(1+" + number(law.lambda) + "*" + vds + ")/" +
                         number(1 + law.lambda * vdd);
    if (law.sub_n <= 0) {
        text.current = sign + "*" + strong;
        return text;
    }

    // SUBTHRESHOLD TERM
    std::string vth_weak = "(" + vth + "-" + number(law.vth0 - law.sub_vth) + ")";
    std::string u_weak = "((" + vgs + "-" + vth_weak + ")/" + number(law.sub_n * vt) + ")";
    auto logistic_of = [](const std::string& value) {
        return "(1/(1+exp(min(-" + value + "," + number(kSoftplusKnee) + "))))";
    };
    std::string weak = number(std::pow(10.0, law.sub_log_i0)) + "*" + logistic_of(u_weak) + "*(1-exp(-" + vds + "/" +
                       number(vt) + "))";
    text.current = sign + "*(" + strong + "*" + logistic_of("(" + u_weak + "+" + number(law.sub_cut) + ")") + "+" + weak + ")";
    return text;
}

std::vector<std::string> law_parameter_names() {
    return {"vth0", "gamma", "phi", "eta", "n_s", "n", "id0", "vd0", "m", "lambda", "i_limit", "k_limit",
            "sub_log_i0", "sub_vth", "sub_n", "sub_cut", "eta_b"};
}

std::vector<double> law_parameters(const Law& law) {
    return {law.vth0,   law.gamma,  law.phi,     law.eta,        law.n_s,     law.n,     law.id0,   law.vd0,
            law.m,      law.lambda, law.i_limit, law.k_limit,    law.sub_log_i0, law.sub_vth, law.sub_n, law.sub_cut, law.eta_b};
}

Law law_from_parameters(const std::vector<double>& values) {
    if (values.size() != 17) throw std::invalid_argument("a law has 17 parameters, not " + std::to_string(values.size()));
    Law law;
    law.vth0 = values[0];
    law.gamma = values[1];
    law.phi = values[2];
    law.eta = values[3];
    law.n_s = values[4];
    law.n = values[5];
    law.id0 = values[6];
    law.vd0 = values[7];
    law.m = values[8];
    law.lambda = values[9];
    law.i_limit = values[10];
    law.k_limit = values[11];
    law.sub_log_i0 = values[12];
    law.sub_vth = values[13];
    law.sub_n = values[14];
    law.sub_cut = values[15];
    law.eta_b = values[16];
    return law;
}

}  // namespace stackarc::csm
