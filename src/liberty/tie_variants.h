#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace stackarc::liberty {

// A cell with some inputs tied together. Variant pin k is blocks[k], named after blocks[k][0].
struct TieVariant {
    std::string name;                               // CELL__tie_PINS
    std::string cell;
    std::string output;
    std::vector<std::string> inputs;                // the real cell's inputs in its pin order
    std::vector<std::vector<std::string>> blocks;
    std::string function;                           // over the variant pins
};

struct TieVariants {
    LibertyGroup root;                        // as read, with the variants after the real cells
    std::vector<TieVariant> variants;
};

// Variants of every single-output combinational cell, for each partition of its inputs into
// 2 to n-1 blocks whose function depends on every block. A function that a real cell or an
// earlier variant already has, up to a permutation of inputs, is skipped. Cells are taken
// by increasing area, so the variant kept for a function is the smallest cell that gives it.
// Throws InputError naming the source for a missing library, pin direction or a bad function.
TieVariants make_tie_variants(const LibertyGroup& root, const std::string& source);

// Yosys techmap file that maps each variant onto its real cell with the tied pins joined
std::string tie_techmap(const std::vector<TieVariant>& variants);

}  // namespace stackarc::liberty
