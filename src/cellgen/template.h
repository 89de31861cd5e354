#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>
#include <utility>

#include "geometry.h"

namespace em12t {

struct TemplateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Rules {
    Coord polyWidth, polySpace, polyDiffSpace, polyEndcap, diffExtension;
    Coord diffWidth, diffSpace;
    Coord liconSize, liconSpace, liconDiffEnclosure, liconDiffEnclosureEnd, liconTapEnclosureEnd;
    Coord liconPolyEnclosure, liconPolyEnclosureEnd, liconGateSpace, polyLiconDiffSpace, polyLiconPsdmSpace;
    Coord npcLiconEnclosure, npcWidth, npcSpace;
    Coord liWidth, liSpace, liLiconEnclosureEnd;
    double liArea;
    Coord mconSize, mconSpace, met1Width, met1Space, met1MconEnclosure, met1MconEnclosureEnd;
    double met1Area;
    Coord via1Size, met1Via1Enclosure, met1Via1EnclosureEnd;
    Coord nwellPdiffEnclosure, nwellNdiffSpace, nwellNtapEnclosure;
    Coord implantDiffEnclosure, implantWidth, tapWidth;
    double tapArea;
};

// Gate centre to gate centre, or to the cell edge, in a compacted cell
struct GatePlacement {
    Coord shared, edge, diffusionBreak, cut, spare;
};

struct Template {
    std::string name, kit, site;
    Coord siteWidth, rowHeight, trackPitch, trackOffset, met2Pitch, met2Offset;
    int tracks, firstSignalTrack, lastSignalTrack;
    Coord railWidth, liRailWidth;
    int lowBandTrack, highBandTrack;
    Coord implantEdge, implantOverhang, nwellBottom, nwellOverhang;
    Coord ndiffBottom, ndiffMaxWidth, pdiffTop, pdiffMaxWidth;
    int diffBreakColumns, pinMinPoints, maxWiden, placementsPerWidth, routingPasses;
    std::vector<int> jumperCosts;                 // in li1 steps, tried in order
    Coord tapPitch;
    unsigned widthRlimit, objectiveRlimit, trackRlimit, solverSeed;
    Rules rules;
    GatePlacement gates;
    std::map<std::string, std::pair<int, int>> layers;
    std::string nfet, pfet;
    Coord gateLength;

    Coord trackY(int track) const { return trackOffset + trackPitch * track; }
    Coord halfColumnX(int half) const { return siteWidth / 2 * half; }
    Coord gateX(int column) const { return siteWidth / 2 + siteWidth * column; }
};

// The least distance the kit's rules allow for each gate placement; a template value under it is refused.
GatePlacement gatePlacementFloor(const Rules &rules);

// Reads tech/em12t.toml. Throws TemplateError on a missing file, key or unknown kit.
Template loadTemplate(const std::string &path);

}  // namespace em12t
