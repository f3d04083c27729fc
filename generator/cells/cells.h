#pragma once
#include "cells/registry.h"
namespace jetsam::cells {
Drawn draw_tapcap(const tech::RuleTable& rules);
Drawn draw_pufdff_1(const tech::RuleTable& rules);
Drawn draw_dff_1(const tech::RuleTable& rules);
Drawn draw_scanmux_1(const tech::RuleTable& rules);
Drawn draw_prbsfb_1(const tech::RuleTable& rules);
Drawn draw_spinedrv_4(const tech::RuleTable& rules);
}
