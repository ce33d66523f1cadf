use super::gds::Layer;
use crate::inputs::kit::{Kit, Polarity};
use anyhow::Result;

/// The kit's layers that the generators draw on.
#[derive(Clone, Copy, Debug)]
pub struct Layers {
    pub activ: Layer,
    pub gatpoly: Layer,
    pub cont: Layer,
    pub metal1: Layer,
    pub via1: Layer,
    pub metal2: Layer,
    pub metal2_text: Layer,
    pub psd: Layer,
    pub nwell: Layer,
    pub thick_gate_ox: Layer,
}

impl Layers {
    pub fn of(kit: &Kit) -> Result<Layers> {
        Ok(Layers {
            activ: kit.layer("Activ.drawing")?,
            gatpoly: kit.layer("GatPoly.drawing")?,
            cont: kit.layer("Cont.drawing")?,
            metal1: kit.layer("Metal1.drawing")?,
            via1: kit.layer("Via1.drawing")?,
            metal2: kit.layer("Metal2.drawing")?,
            metal2_text: kit.layer("Metal2.text")?,
            psd: kit.layer("pSD.drawing")?,
            nwell: kit.layer("NWell.drawing")?,
            thick_gate_ox: kit.layer("ThickGateOx.drawing")?,
        })
    }
}

/// The design rules that the generators use, in nm, each read from the kit under its rule name.
#[allow(non_snake_case)]
pub struct Rules {
    pub Act_b: i32,
    pub Gat_a4: i32,
    pub Gat_a3: i32,
    pub Gat_c: i32,
    pub Gat_b: i32,
    pub Gat_d: i32,
    pub Cnt_a: i32,
    pub Cnt_b: i32,
    pub Cnt_c: i32,
    pub Cnt_d: i32,
    pub Cnt_e: i32,
    pub Cnt_f: i32,
    pub Cnt_g2: i32,
    pub M1_a: i32,
    pub M1_b: i32,
    pub M1_c1: i32,
    pub M1_e: i32,
    pub V1_a: i32,
    pub V1_b: i32,
    pub V1_b1: i32,
    pub V1_c1: i32,
    pub M2_a: i32,
    pub M2_b: i32,
    pub M2_c1: i32,
    pub M2_e: i32,
    pub pSD_c: i32,
    pub pSD_c1: i32,
    pub pSD_d1: i32,
    pub pSD_i1: i32,
    pub pSD_j1: i32,
    pub NW_c1: i32,
    pub NW_e1: i32,
    pub NW_f1: i32,
    pub TGO_a: i32,
    pub TGO_c: i32,
    pub LU_a: i32,
    pub LU_b: i32,
    pub grid: i32,
}

impl Rules {
    pub fn of(kit: &Kit) -> Result<Rules> {
        Ok(Rules {
            Act_b: kit.rule("Act.b")?,
            Gat_a4: kit.rule("Gat.a4")?,
            Gat_a3: kit.rule("Gat.a3")?,
            Gat_c: kit.rule("Gat.c")?,
            Gat_b: kit.rule("Gat.b")?,
            Gat_d: kit.rule("Gat.d")?,
            Cnt_a: kit.rule("Cnt.a")?,
            Cnt_b: kit.rule("Cnt.b")?,
            Cnt_c: kit.rule("Cnt.c")?,
            Cnt_d: kit.rule("Cnt.d")?,
            Cnt_e: kit.rule("Cnt.e")?,
            Cnt_f: kit.rule("Cnt.f")?,
            Cnt_g2: kit.rule("Cnt.g2")?,
            M1_a: kit.rule("M1.a")?,
            M1_b: kit.rule("M1.b")?,
            M1_c1: kit.rule("M1.c1")?,
            M1_e: kit.rule("M1.e")?,
            V1_a: kit.rule("V1.a")?,
            V1_b: kit.rule("V1.b")?,
            V1_b1: kit.rule("V1.b1")?,
            V1_c1: kit.rule("V1.c1")?,
            M2_a: kit.rule("M2.a")?,
            M2_b: kit.rule("M2.b")?,
            M2_c1: kit.rule("M2.c1")?,
            M2_e: kit.rule("M2.e")?,
            pSD_c: kit.rule("pSD.c")?,
            pSD_c1: kit.rule("pSD.c1")?,
            pSD_d1: kit.rule("pSD.d1")?,
            pSD_i1: kit.rule("pSD.i1")?,
            pSD_j1: kit.rule("pSD.j1")?,
            NW_c1: kit.rule("NW.c1")?,
            NW_e1: kit.rule("NW.e1")?,
            NW_f1: kit.rule("NW.f1")?,
            TGO_a: kit.rule("TGO.a")?,
            TGO_c: kit.rule("TGO.c")?,
            LU_a: kit.rule("LU.a")?,
            LU_b: kit.rule("LU.b")?,
            grid: kit.grid_nm,
        })
    }

    /// Shortest gate of the 3.3 V device of this polarity.
    pub fn least_length(&self, polarity: Polarity) -> i32 {
        match polarity {
            Polarity::N => self.Gat_a3,
            Polarity::P => self.Gat_a4,
        }
    }

    pub fn snap_down(&self, value: i32) -> i32 {
        value - value.rem_euclid(self.grid)
    }
}
