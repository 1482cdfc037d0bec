#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>

#include "commands.h"
#include "liberty/reader.h"

namespace stackarc::liberty {

struct Arc {
    std::string cell;
    std::string related_pin;
    std::string pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;  // empty for the arc without a condition

    std::string pending_key() const;  // arcs:CELL/RELATED_PIN->PIN/TIMING_TYPE/TIMING_SENSE[/WHEN]
    bool operator<(const Arc& other) const;
};

// Cell name to the arcs of its timing groups. A timing group without timing_type is
// combinational, and a related_pin list gives one arc for each of its pins. `when` is kept with its
// blanks removed.
using LibraryArcs = std::map<std::string, std::set<Arc>>;
LibraryArcs library_arcs(const LibertyGroup& root, const std::string& source);

// The corner is the library's default_operating_conditions, or its only operating_conditions.
std::string library_corner(const LibertyGroup& root, const std::string& source);

struct DiscoveredCell {
    std::string cell;
    std::set<Arc> arcs;  // one for each sense that the arc's states show, and one for each state of a pair with several
};
DiscoveredCell read_discovered_text(const std::string& text, const std::string& source);
DiscoveredCell read_discovered_file(const std::string& path);

struct PendingList {
    std::set<std::string> keys;
    bool names(const std::string& key) const { return keys.count(key) > 0; }
};
PendingList read_pending_text(const std::string& text, const std::string& source);
PendingList read_pending_file(const std::string& path);

// Prints one line per missing arc or cell and a summary. Returns 0 when nothing is
// missing and 1 otherwise; unreadable inputs throw.
int check_arcs(const CheckArcsOptions& options, std::ostream& report);

}  // namespace stackarc::liberty
