#include "csm/law.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace stackarc::csm {

namespace {

constexpr double kBoltzmannOverCharge = 8.617333262e-5;  // V/K
constexpr double kSoftplusKnee = 40;                    // exp() argument beyond which softplus is linear
constexpr double kSaturationFloor = 2;                  // VDSAT never falls below this many thermal voltages
// Vds is clamped at half a supply past the rail, not at the rail itself: a clamp that ends exactly
// at a rail has no slope there, and ngspice's first Newton step from 0 V then met a singular matrix.
constexpr double kDrainReach = 1.5;

double softplus(double u) { return std::log1p(std::exp(std::min(u, kSoftplusKnee))) + std::max(u - kSoftplusKnee, 0.0); }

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
    double vth = law.vth0 + law.gamma * (std::sqrt(law.phi + vsb) - std::sqrt(law.phi)) - law.eta * vds;
    double drive = slope * softplus((vgs - vth) / slope);
    double drive_ref = slope * softplus((vdd - law.vth0 + law.eta * vdd) / slope);
    double x = drive / drive_ref;

    double isat = law.id0 * std::pow(x, law.n);
    if (law.i_limit > 0) isat /= std::pow(1 + std::pow(isat / law.i_limit, law.k_limit), 1 / law.k_limit);
    double vdsat = std::hypot(law.vd0 * std::pow(x, law.m), kSaturationFloor * vt);
    double r = std::min(vds / vdsat, 1.0);
    return sign * isat * (2 - r) * r * (1 + law.lambda * vds) / (1 + law.lambda * vdd);
}

std::string law_expression(const Law& law, Channel channel, const Bias& bias, const std::string& vg_node,
                           const std::string& vd_node, const std::string& vs_node, const std::string& supply) {
    const double vdd = bias.vdd;
    std::string vg = vg_node, vd = vd_node, vs = vs_node;
    if (channel == Channel::p) {
        std::string top = supply.empty() ? number(vdd) : supply;
        vg = "(" + top + "-" + vg_node + ")";
        vd = "(" + top + "-" + vd_node + ")";
        vs = "(" + top + "-" + vs_node + ")";
    }
    std::string low = "min(" + vd + "," + vs + ")";
    std::string vgs = "(" + vg + "-" + low + ")";
    std::string vds = clamp("abs(" + vd + "-" + vs + ")", 0, kDrainReach * vdd);
    std::string vsb = clamp(low, 0, vdd);

    double vt = bias.thermal_v();
    double slope = law.n_s * vt;
    std::string vth = "(" + number(law.vth0) + "+" + number(law.gamma) + "*(sqrt(" + number(law.phi) + "+" + vsb +
                      ")-" + number(std::sqrt(law.phi)) + ")-" + number(law.eta) + "*" + vds + ")";
    std::string u = "((" + vgs + "-" + vth + ")/" + number(slope) + ")";
    // beyond the knee, softplus goes on as its asymptote u, so the clamp of exp() caps nothing
    std::string drive = "(" + number(slope) + "*(ln(1+exp(min(" + u + "," + number(kSoftplusKnee) + ")))+max(" + u + "-" +
                        number(kSoftplusKnee) + ",0)))";
    double drive_ref = slope * softplus((vdd - law.vth0 + law.eta * vdd) / slope);
    std::string x = "max(" + drive + "/" + number(drive_ref) + ",1e-30)";

    std::string isat = "(" + number(law.id0) + "*pow(" + x + "," + number(law.n) + "))";
    if (law.i_limit > 0)
        isat = "(" + isat + "/pow(1+pow(" + isat + "/" + number(law.i_limit) + "," + number(law.k_limit) + ")," +
               number(1 / law.k_limit) + "))";
    std::string vdsat = "sqrt(pow(" + number(law.vd0) + "*pow(" + x + "," + number(law.m) + "),2)+" +
                        number(std::pow(kSaturationFloor * vt, 2)) + ")";
    std::string r = "min(" + vds + "/" + vdsat + ",1)";
    std::string sign = "(" + vd + ">=" + vs + "?1:-1)";
    return sign + "*" + isat + "*(2-" + r + ")*" + r + "*(1+" + number(law.lambda) + "*" + vds + ")/" +
           number(1 + law.lambda * vdd);
}

std::vector<std::string> law_parameter_names() {
    return {"vth0", "gamma", "phi", "eta", "n_s", "n", "id0", "vd0", "m", "lambda", "i_limit", "k_limit"};
}

std::vector<double> law_parameters(const Law& law) {
    return {law.vth0, law.gamma, law.phi, law.eta, law.n_s, law.n, law.id0, law.vd0, law.m, law.lambda, law.i_limit, law.k_limit};
}

Law law_from_parameters(const std::vector<double>& values) {
    if (values.size() != 12) throw std::invalid_argument("a law has 12 parameters, not " + std::to_string(values.size()));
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
    return law;
}

}  // namespace stackarc::csm
