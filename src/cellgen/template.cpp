#include "template.h"

#include <algorithm>
#include <cstdint>
#include <tuple>

#include <toml++/toml.hpp>

namespace em12t {

namespace {

const char *const knownKits[] = {"sky130A"};

double number(const toml::table &table, const std::string &section, const std::string &key) {
    auto value = table.at_path(section + "." + key).value<double>();
    if (!value) throw TemplateError("template: missing or non-numeric " + section + "." + key);
    return *value;
}

Coord length(const toml::table &table, const std::string &section, const std::string &key) {
    return nm(number(table, section, key));
}

int integer(const toml::table &table, const std::string &section, const std::string &key) {
    auto value = table.at_path(section + "." + key).value<int64_t>();
    if (!value) throw TemplateError("template: missing or non-integer " + section + "." + key);
    return static_cast<int>(*value);
}

unsigned limit(const toml::table &table, const std::string &section, const std::string &key) {
    auto value = table.at_path(section + "." + key).value<int64_t>();
    if (!value || *value < 1 || *value > static_cast<int64_t>(UINT32_MAX))
        throw TemplateError("template: " + section + "." + key + " must be a whole number from 1 to " + std::to_string(UINT32_MAX));
    return static_cast<unsigned>(*value);
}

std::string text(const toml::table &table, const std::string &section, const std::string &key) {
    auto value = table.at_path(section + "." + key).value<std::string>();
    if (!value) throw TemplateError("template: missing " + section + "." + key);
    return *value;
}

}  // namespace

GatePlacement gatePlacementFloor(const Rules &r) {
    const Coord contact = r.polyWidth / 2 + r.liconGateSpace + r.liconSize;   // gate centre to the far side of its contact
    const Coord head = r.liconSize / 2 + r.liconPolyEnclosure;
    GatePlacement floor;
    floor.shared = std::max(r.polyWidth + 2 * r.liconGateSpace + r.liconSize, head + r.polySpace + r.polyWidth / 2);
    floor.edge = r.diffSpace / 2 + r.liconDiffEnclosure + contact;
    floor.diffusionBreak = 2 * (contact + r.liconDiffEnclosure) + r.diffSpace;
    floor.cut = 2 * head + r.polySpace;
    floor.spare = 5;
    return floor;
}

Template loadTemplate(const std::string &path) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        throw TemplateError("template: cannot read " + path + ": " + std::string(error.description()));
    }

    Template t;
    t.name = text(table, "template", "name");
    t.kit = text(table, "template", "kit");
    bool known = false;
    for (const char *kit : knownKits) known = known || t.kit == kit;
    if (!known) throw TemplateError("template: unknown kit '" + t.kit + "' (this generator draws for sky130A)");
    t.site = text(table, "template", "site");

    // TEMPLATE
    t.siteWidth = length(table, "template", "site_width");
    t.rowHeight = length(table, "template", "row_height");
    t.tracks = integer(table, "template", "tracks");
    t.trackPitch = length(table, "template", "track_pitch");
    t.trackOffset = length(table, "template", "track_offset");
    t.firstSignalTrack = integer(table, "template", "first_signal_track");
    t.lastSignalTrack = integer(table, "template", "last_signal_track");
    t.met2Pitch = length(table, "template", "met2_pitch");
    t.met2Offset = length(table, "template", "met2_offset");
    t.railWidth = length(table, "template", "rail_width");
    t.liRailWidth = length(table, "template", "li_rail_width");
    auto band = table.at_path("template.band_tracks").as_array();
    if (!band || band->size() != 2) throw TemplateError("template: band_tracks needs two tracks");
    t.lowBandTrack = static_cast<int>(band->at(0).value<int64_t>().value_or(-1));
    t.highBandTrack = static_cast<int>(band->at(1).value<int64_t>().value_or(-1));
    if (t.lowBandTrack < 0 || t.highBandTrack != t.lowBandTrack + 2)
        throw TemplateError("template: band_tracks must be two tracks apart");
    t.implantEdge = length(table, "template", "implant_edge");
    t.implantOverhang = length(table, "template", "implant_overhang");
    t.nwellBottom = length(table, "template", "nwell_bottom");
    t.nwellOverhang = length(table, "template", "nwell_overhang");
    t.ndiffBottom = length(table, "template", "ndiff_bottom");
    t.ndiffMaxWidth = length(table, "template", "ndiff_max_width");
    t.pdiffTop = length(table, "template", "pdiff_top");
    t.pdiffMaxWidth = length(table, "template", "pdiff_max_width");
    t.diffBreakColumns = integer(table, "template", "diff_break_columns");
    t.pinMinPoints = integer(table, "template", "pin_min_points");
    t.tapPitch = length(table, "template", "tap_pitch");
    t.maxWiden = integer(table, "template", "max_widen");
    t.placementsPerWidth = integer(table, "template", "placements_per_width");
    t.routingPasses = integer(table, "template", "routing_passes");
    auto costs = table.at_path("template.jumper_costs").as_array();
    if (!costs || costs->empty()) throw TemplateError("template: jumper_costs needs at least one cost");
    for (const auto &cost : *costs) {
        auto value = cost.value<int64_t>();
        if (!value || *value <= 0) throw TemplateError("template: jumper_costs must be positive whole numbers");
        t.jumperCosts.push_back(static_cast<int>(*value));
    }
    t.widthRlimit = limit(table, "template", "width_rlimit");
    t.objectiveRlimit = limit(table, "template", "objective_rlimit");
    t.trackRlimit = limit(table, "template", "track_rlimit");
    t.solverSeed = static_cast<unsigned>(integer(table, "template", "solver_seed"));
    if (t.tracks * t.trackPitch != t.rowHeight) throw TemplateError("template: tracks times pitch is not the row height");

    // RULES
    Rules &r = t.rules;
    r.polyWidth = length(table, "rules", "poly_width");
    r.polySpace = length(table, "rules", "poly_space");
    r.polyDiffSpace = length(table, "rules", "poly_diff_space");
    r.polyEndcap = length(table, "rules", "poly_endcap");
    r.diffExtension = length(table, "rules", "diff_extension");
    r.diffWidth = length(table, "rules", "diff_width");
    r.diffSpace = length(table, "rules", "diff_space");
    r.liconSize = length(table, "rules", "licon_size");
    r.liconSpace = length(table, "rules", "licon_space");
    r.liconDiffEnclosure = length(table, "rules", "licon_diff_enclosure");
    r.liconDiffEnclosureEnd = length(table, "rules", "licon_diff_enclosure_end");
    r.liconTapEnclosureEnd = length(table, "rules", "licon_tap_enclosure_end");
    r.liconPolyEnclosure = length(table, "rules", "licon_poly_enclosure");
    r.liconPolyEnclosureEnd = length(table, "rules", "licon_poly_enclosure_end");
    r.liconGateSpace = length(table, "rules", "licon_gate_space");
    r.polyLiconDiffSpace = length(table, "rules", "poly_licon_diff_space");
    r.polyLiconPsdmSpace = length(table, "rules", "poly_licon_psdm_space");
    r.npcLiconEnclosure = length(table, "rules", "npc_licon_enclosure");
    r.npcWidth = length(table, "rules", "npc_width");
    r.npcSpace = length(table, "rules", "npc_space");
    r.liWidth = length(table, "rules", "li_width");
    r.liSpace = length(table, "rules", "li_space");
    r.liLiconEnclosureEnd = length(table, "rules", "li_licon_enclosure_end");
    r.liArea = number(table, "rules", "li_area");
    r.mconSize = length(table, "rules", "mcon_size");
    r.mconSpace = length(table, "rules", "mcon_space");
    r.met1Width = length(table, "rules", "met1_width");
    r.met1Space = length(table, "rules", "met1_space");
    r.met1MconEnclosure = length(table, "rules", "met1_mcon_enclosure");
    r.met1MconEnclosureEnd = length(table, "rules", "met1_mcon_enclosure_end");
    r.met1Area = number(table, "rules", "met1_area");
    r.via1Size = length(table, "rules", "via1_size");
    r.met1Via1Enclosure = length(table, "rules", "met1_via1_enclosure");
    r.met1Via1EnclosureEnd = length(table, "rules", "met1_via1_enclosure_end");
    r.nwellPdiffEnclosure = length(table, "rules", "nwell_pdiff_enclosure");
    r.nwellNdiffSpace = length(table, "rules", "nwell_ndiff_space");
    r.nwellNtapEnclosure = length(table, "rules", "nwell_ntap_enclosure");
    r.implantDiffEnclosure = length(table, "rules", "implant_diff_enclosure");
    r.implantWidth = length(table, "rules", "implant_width");
    r.tapWidth = length(table, "rules", "tap_width");
    r.tapArea = number(table, "rules", "tap_area");

    // GATE PLACEMENT
    GatePlacement &g = t.gates;
    g.shared = length(table, "gate_placement", "shared");
    g.edge = length(table, "gate_placement", "edge");
    g.diffusionBreak = length(table, "gate_placement", "diffusion_break");
    g.cut = length(table, "gate_placement", "cut");
    g.spare = length(table, "gate_placement", "spare");
    const GatePlacement floor = gatePlacementFloor(r);
    for (const auto &[key, value, least] : {std::tuple{"shared", g.shared, floor.shared}, std::tuple{"edge", g.edge, floor.edge},
                                            std::tuple{"diffusion_break", g.diffusionBreak, floor.diffusionBreak},
                                            std::tuple{"cut", g.cut, floor.cut}, std::tuple{"spare", g.spare, floor.spare}})
        if (value < least || value % 5 != 0)
            throw TemplateError("template: gate_placement." + std::string(key) + " of " + std::to_string(um(value)).substr(0, 5) +
                                " um is off the 5 nm grid or under the rules' " + std::to_string(um(least)).substr(0, 5) + " um");

    // LAYERS
    auto layers = table["layers"].as_table();
    if (!layers) throw TemplateError("template: missing [layers]");
    for (const auto &[key, value] : *layers) {
        auto pair = value.as_array();
        if (!pair || pair->size() != 2) throw TemplateError("template: layer " + std::string(key.str()) + " needs [layer, datatype]");
        t.layers[std::string(key.str())] = {static_cast<int>(pair->at(0).value<int64_t>().value_or(-1)),
                                            static_cast<int>(pair->at(1).value<int64_t>().value_or(-1))};
    }
    for (const char *needed : {"nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li1", "mcon", "met1", "boundary"})
        if (!t.layers.count(needed)) throw TemplateError(std::string("template: missing layer ") + needed);

    t.nfet = text(table, "devices", "nfet");
    t.pfet = text(table, "devices", "pfet");
    t.gateLength = length(table, "devices", "length");
    return t;
}

}  // namespace em12t
