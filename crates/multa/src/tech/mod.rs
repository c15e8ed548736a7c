// ----------------------------------------------------------------------------
// tech/mod.rs    SG13G2 layers, rules and device limits
// ----------------------------------------------------------------------------

// constants written by build.rs from tech/sg13g2.json
mod generated {
    use super::Layer;
    include!(concat!(env!("OUT_DIR"), "/sg13g2.rs"));
}

pub use generated::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub purpose: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

/// Routing metals from Metal1 up, with pin and text purposes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Metal {
    pub level: u8,
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
    pub lef_name: &'static str,
}

pub const M1: Metal = Metal {
    level: 1,
    drawing: METAL1,
    pin: METAL1_PIN,
    text: METAL1_TEXT,
    lef_name: "Metal1",
};
pub const M2: Metal = Metal {
    level: 2,
    drawing: METAL2,
    pin: METAL2_PIN,
    text: METAL2_TEXT,
    lef_name: "Metal2",
};
pub const M3: Metal = Metal {
    level: 3,
    drawing: METAL3,
    pin: METAL3_PIN,
    text: METAL3_TEXT,
    lef_name: "Metal3",
};
pub const M4: Metal = Metal {
    level: 4,
    drawing: METAL4,
    pin: METAL4_PIN,
    text: METAL4_TEXT,
    lef_name: "Metal4",
};
pub const M5: Metal = Metal {
    level: 5,
    drawing: METAL5,
    pin: METAL5_PIN,
    text: METAL5_TEXT,
    lef_name: "Metal5",
};

pub const TM1: Metal = Metal {
    level: 6,
    drawing: TOPMETAL1,
    pin: TOPMETAL1_PIN,
    text: TOPMETAL1_TEXT,
    lef_name: "TopMetal1",
};
pub const TM2: Metal = Metal {
    level: 7,
    drawing: TOPMETAL2,
    pin: TOPMETAL2_PIN,
    text: TOPMETAL2_TEXT,
    lef_name: "TopMetal2",
};

pub const METALS: [Metal; 7] = [M1, M2, M3, M4, M5, TM1, TM2];

pub fn metal_of(layer: &Layer) -> Option<Metal> {
    METALS.iter().copied().find(|m| m.drawing.layer == layer.layer)
}

// ---------------------------------------------------------------- devices ---

/// A kit MOS device that a leaf PCell draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    HvNmos,
    HvPmos,
}

pub struct MosLimits {
    pub min_w: i64,
    pub max_w: i64,
    pub min_l: i64,
    pub max_l: i64,
}

impl MosKind {
    pub fn from_model(model: &str) -> Option<MosKind> {
        match model {
            "sg13_hv_nmos" => Some(MosKind::HvNmos),
            "sg13_hv_pmos" => Some(MosKind::HvPmos),
            _ => None,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            MosKind::HvNmos => "sg13_hv_nmos",
            MosKind::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn pcell(self) -> &'static str {
        match self {
            MosKind::HvNmos => "nmosHV",
            MosKind::HvPmos => "pmosHV",
        }
    }

    pub fn limits(self) -> MosLimits {
        match self {
            MosKind::HvNmos => MosLimits {
                min_w: pcell::NMOSHV_MIN_W,
                max_w: pcell::NMOSHV_MAX_W,
                min_l: pcell::NMOSHV_MIN_L,
                max_l: pcell::NMOSHV_MAX_L,
            },
            MosKind::HvPmos => MosLimits {
                min_w: pcell::PMOSHV_MIN_W,
                max_w: pcell::PMOSHV_MAX_W,
                min_l: pcell::PMOSHV_MIN_L,
                max_l: pcell::PMOSHV_MAX_L,
            },
        }
    }
}
