#include "logic/sum_of_products.h"

#include <algorithm>
#include <bitset>
#include <stdexcept>

namespace stackarc::logic {

int Cube::literals() const { return static_cast<int>(std::bitset<32>(care).count()); }

namespace {

uint64_t rows_of(const Cube& cube, int inputs) {
    uint64_t rows = 0;
    for (uint64_t row = 0; row < (uint64_t(1) << inputs); ++row)
        if (cube.covers(row)) rows |= uint64_t(1) << row;
    return rows;
}

struct Search {
    std::vector<Cube> primes;
    std::vector<uint64_t> prime_rows;
    std::vector<int> chosen, best;
    int best_literals = 0;
    bool found = false;

    int literals_of(const std::vector<int>& picks) const {
        int total = 0;
        for (int pick : picks) total += primes[pick].literals();
        return total;
    }

    void run(uint64_t uncovered) {
        if (found) {
            if (chosen.size() > best.size()) return;
            if (chosen.size() == best.size() && literals_of(chosen) >= best_literals) return;
        }
        if (uncovered == 0) {
            best = chosen;
            best_literals = literals_of(chosen);
            found = true;
            return;
        }

        // Branch on the row with the fewest covering primes
        int row_to_cover = -1;
        size_t fewest = SIZE_MAX;
        for (int row = 0; row < 64; ++row) {
            if (!((uncovered >> row) & 1)) continue;
            size_t count = 0;
            for (auto rows : prime_rows) count += (rows >> row) & 1;
            if (count < fewest) {
                fewest = count;
                row_to_cover = row;
            }
        }
        for (size_t p = 0; p < primes.size(); ++p) {
            if (!((prime_rows[p] >> row_to_cover) & 1)) continue;
            chosen.push_back(static_cast<int>(p));
            run(uncovered & ~prime_rows[p]);
            chosen.pop_back();
        }
    }
};

// FACTORING
struct Term {
    enum Kind { constant, literal, product, sum } kind = constant;
    bool value = false;
    int input = 0;
    bool positive = true;
    std::vector<Term> children;
};

Term literal_term(int input, bool positive) {
    Term term;
    term.kind = Term::literal;
    term.input = input;
    term.positive = positive;
    return term;
}

Term joined(Term::Kind kind, std::vector<Term> parts) {
    if (parts.size() == 1) return parts[0];
    Term term;
    term.kind = kind;
    for (auto& part : parts) {
        if (part.kind == kind) term.children.insert(term.children.end(), part.children.begin(), part.children.end());
        else term.children.push_back(std::move(part));
    }
    return term;
}

Term factor(std::vector<Cube> cubes, int inputs) {
    Term constant_term;
    if (cubes.empty()) return constant_term;
    for (const auto& cube : cubes) {
        if (cube.care == 0) {
            constant_term.value = true;
            return constant_term;
        }
    }
    if (cubes.size() == 1) {
        std::vector<Term> literals;
        for (int k = 0; k < inputs; ++k)
            if ((cubes[0].care >> k) & 1) literals.push_back(literal_term(k, (cubes[0].value >> k) & 1));
        return joined(Term::product, literals);
    }

    // Literal shared by the most cubes
    int best_input = -1, best_count = 1;
    bool best_positive = true;
    for (int k = 0; k < inputs; ++k) {
        for (bool positive : {true, false}) {
            int count = 0;
            for (const auto& cube : cubes)
                if (((cube.care >> k) & 1) && (((cube.value >> k) & 1) == positive)) ++count;
            if (count > best_count) {
                best_count = count;
                best_input = k;
                best_positive = positive;
            }
        }
    }
    if (best_input < 0) {
        std::vector<Term> products;
        for (const auto& cube : cubes) products.push_back(factor({cube}, inputs));
        return joined(Term::sum, products);
    }

    std::vector<Cube> quotient, rest;
    uint32_t bit = uint32_t(1) << best_input;
    for (const auto& cube : cubes) {
        if ((cube.care & bit) && (((cube.value & bit) != 0) == best_positive))
            quotient.push_back({cube.care & ~bit, cube.value & ~bit});
        else
            rest.push_back(cube);
    }
    Term inner = factor(quotient, inputs);
    Term shared = literal_term(best_input, best_positive);
    Term divided = inner.kind == Term::constant && inner.value ? shared : joined(Term::product, {shared, inner});
    if (rest.empty()) return divided;
    return joined(Term::sum, {divided, factor(rest, inputs)});
}

std::string print(const Term& term, const std::vector<std::string>& names, Term::Kind parent) {
    switch (term.kind) {
    case Term::constant: return term.value ? "1" : "0";
    case Term::literal: return (term.positive ? "" : "!") + names[term.input];
    case Term::product: {
        std::string text;
        for (const auto& child : term.children) text += (text.empty() ? "" : "&") + print(child, names, Term::product);
        return parent == Term::sum ? "(" + text + ")" : text;
    }
    case Term::sum: {
        std::string text;
        for (const auto& child : term.children) text += (text.empty() ? "" : " | ") + print(child, names, Term::sum);
        return parent == Term::product ? "(" + text + ")" : text;
    }
    }
    return "";
}

}  // namespace

std::vector<Cube> minimal_cover(uint64_t on, uint64_t dont_care, int inputs) {
    if (inputs < 0 || inputs > 6) throw std::invalid_argument("minimal_cover takes 0 to 6 inputs");
    uint64_t all = inputs == 6 ? ~uint64_t(0) : (uint64_t(1) << (uint64_t(1) << inputs)) - 1;
    on &= all;
    uint64_t allowed = (on | dont_care) & all;
    if (on == 0) return {};

    // PRIME IMPLICANTS
    auto is_implicant = [&](const Cube& cube) { return (rows_of(cube, inputs) & ~allowed) == 0; };
    Search search;
    uint32_t full = (uint32_t(1) << inputs) - 1;
    for (uint32_t care = 0; care <= full; ++care) {
        for (uint32_t value = care;; value = (value - 1) & care) {
            Cube cube{care, value};
            if (is_implicant(cube) && (rows_of(cube, inputs) & on)) {
                bool prime = true;
                for (int k = 0; k < inputs && prime; ++k)
                    if ((care >> k) & 1) prime = !is_implicant({care & ~(uint32_t(1) << k), value & ~(uint32_t(1) << k)});
                if (prime) {
                    search.primes.push_back(cube);
                    search.prime_rows.push_back(rows_of(cube, inputs) & on);
                }
            }
            if (value == 0) break;
        }
    }

    // COVER
    search.run(on);
    std::vector<Cube> cover;
    for (int pick : search.best) cover.push_back(search.primes[pick]);
    std::sort(cover.begin(), cover.end(), [](const Cube& a, const Cube& b) {
        uint32_t first_a = a.care & (~a.care + 1), first_b = b.care & (~b.care + 1);
        if (first_a != first_b) return first_a < first_b;
        if (a.care != b.care) return a.care < b.care;
        return a.value < b.value;
    });
    return cover;
}

std::string liberty_function(uint64_t on, uint64_t dont_care, const std::vector<std::string>& inputs) {
    int count = static_cast<int>(inputs.size());
    auto cover = minimal_cover(on, dont_care, count);
    if (cover.empty()) return "0";
    return print(factor(cover, count), inputs, Term::constant);
}

}  // namespace stackarc::logic
