#include "cells/cells.h"
#include "cells/devices.h"

namespace jetsam::cells {

namespace layers = tech::layers;

// two sites: at one site the substrate tie's pSD is under pSD.k, the minimum pSD area
inline constexpr int tapcap_sites = 2;

Drawn draw_tapcap(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_tapcap"), io::LefOptions{}};
    Drawer d(drawn.cell, rules);

    const Coord width = tapcap_sites * site_width;
    slice_frame(d, width);

    // tie strips centred on the rails, one contact a site
    const Coord contact = d.rule("Cnt.a");
    const Coord strip_half = contact / 2 + d.rule("Cnt.c");
    const Coord psd_enclosure = d.rule("pSD.c1");
    for (const Coord centre : {Coord{0}, height}) {
        d.activ(Rect::of(0, centre - strip_half, width, centre + strip_half));
        for (int site = 0; site < tapcap_sites; ++site) {
            const Coord x = site * site_width + site_width / 2;
            drawn.cell.add_rect(layers::Cont, Rect::centred({x, centre}, contact, contact));
        }
    }

    // substrate tie: p+ by pSD; the NWell tie is n+ below the band's top
    d.psd(Rect::of(-psd_overhang, -strip_half - psd_enclosure, width + psd_overhang,
                   strip_half + psd_enclosure));

    drawn.cell.add_pin({"VDD", "INOUT", "POWER"});
    drawn.cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
