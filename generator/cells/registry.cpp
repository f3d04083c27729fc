#include "cells/registry.h"

#include "cells/cells.h"

namespace jetsam::cells {

const std::map<std::string, DrawFunction>& registry() {
    static const std::map<std::string, DrawFunction> cells = {
        {"jetsam_dff_1", draw_dff_1},
        {"jetsam_prbsfb_1", draw_prbsfb_1},
        {"jetsam_pufdff_1", draw_pufdff_1},
        {"jetsam_scanmux_1", draw_scanmux_1},
        {"jetsam_spinedrv_4", draw_spinedrv_4},
        {"jetsam_tapcap", draw_tapcap},
    };
    return cells;
}

}  // namespace jetsam::cells
