#pragma once

#include "csm/law.h"

namespace stackarc::csm {

// A device law of the size of the hd NMOS, with every term switched on
inline Law sample_law() {
    Law law;
    law.vth0 = 0.6;
    law.gamma = 0.3;
    law.eta = 0.04;
    law.n_s = 2.5;
    law.n = 1.3;
    law.id0 = 3e-4;
    law.vd0 = 0.6;
    law.m = 0.5;
    law.lambda = 0.15;
    return law;
}

// The same with the subthreshold term and DIBL that grows with source bias
inline Law sample_weak_law() {
    Law law = sample_law();
    law.eta_b = 0.03;
    law.sub_log_i0 = -9.5;
    law.sub_vth = 0.55;
    law.sub_n = 1.6;
    law.sub_cut = 2;
    return law;
}

}  // namespace stackarc::csm
