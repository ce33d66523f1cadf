use mesquite::inputs::kit::{parse_layer_properties, parse_rule_table, parse_rule_values, Kit};
use mesquite::inputs::spec::parse_value;
use mesquite::netlist::Subcircuit;

#[test]
fn kit_gives_layers_and_rules_by_name() {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    assert_eq!(kit.layer("Activ.drawing").unwrap(), (1, 0));
    assert_eq!(kit.layer("Metal2.text").unwrap(), (10, 25));
    assert_eq!(kit.layer("ThickGateOx.drawing").unwrap(), (44, 0));
    assert_eq!(kit.rule("Cnt.b").unwrap(), 180);
    assert_eq!(kit.rule("Gat.a4").unwrap(), 400);
    // Metal2 shares the deck's Mn entries, and M2.c1 comes from the rule list
    assert_eq!(kit.rule("M2.b").unwrap(), 210);
    assert_eq!(kit.rule("M2.c1").unwrap(), 50);
    assert!(kit.rule("Gat.zz").is_err());
    assert!(kit.layer("Metal9.drawing").is_err());
}

#[test]
fn wrong_kit_fails_before_any_drawing() {
    let root = std::env::var("PDK_ROOT").unwrap();
    let error = Kit::open_at(std::path::Path::new(&root), "nokit").err().unwrap();
    assert!(error.to_string().contains("kit nokit is not installed"));
}

#[test]
fn layer_properties_read_and_refuse() {
    let good = "<properties><name>Activ.drawing</name><source>1/0@1</source></properties>\
                <properties><name>Cont.drawing</name><source>6/0</source></properties>";
    let layers = parse_layer_properties(good).unwrap();
    assert_eq!(layers["Activ.drawing"], (1, 0));
    assert_eq!(layers["Cont.drawing"], (6, 0));
    assert!(parse_layer_properties("<layer-properties></layer-properties>").is_err());
    assert!(parse_layer_properties("<properties><name>A</name><source>x/0</source></properties>").is_err());
    assert!(parse_layer_properties("<properties><name>A</name><source>10</source></properties>").is_err());
}

#[test]
fn rule_values_read_and_refuse() {
    let rules = parse_rule_values("{ \"drc_rules\": { \"grid\": 0.005, \"Cnt_a\": 0.16, \"LBE_h\": \"No value\" } }").unwrap();
    assert_eq!(rules["Cnt_a"], 0.16);
    assert!(!rules.contains_key("LBE_h"));
    assert!(parse_rule_values("{ \"rules\": { } }").is_err());
    assert!(parse_rule_values("{ \"drc_rules\": { \"Cnt_a\" 0.16 } }").is_err());
    assert!(parse_rule_values("{ \"drc_rules\": { } }").is_err());
}

#[test]
fn rule_table_reads_rows() {
    let rules = parse_rule_table("| Rule | Description | Value |\n| M2.c1 | Metal2 endcap | 0.05 |\n|junk|\n");
    assert_eq!(rules.len(), 1);
    assert_eq!(rules["M2_c1"], 0.05);
}

#[test]
fn subcircuit_reader_refuses_garbled_text() {
    let good = "* title\n.subckt a X Y\nXM1 X Y X X sg13_hv_pmos w=1u l=0.4u ng=1\n.ends\n";
    let sub = Subcircuit::parse(good).unwrap();
    assert_eq!(sub.devices[0].w_nm, 1000);
    assert_eq!(sub.devices[0].l_nm, 400);
    for bad in [
        "",
        ".subckt a X Y\nXM1 X Y X X sg13_hv_pmos w=1u l=0.4u ng=1\n",
        ".subckt a X Y\nXM1 X Y X X sg13_hv_pmos w=1q l=0.4u ng=1\n.ends\n",
        ".subckt a X Y\nXM1 X Y X X sg13_hv_pmos l=0.4u w=1u ng=1\n.ends\n",
        ".subckt a X Y\nR1 X Y 1k\n.ends\n",
        ".subckt a X Y\n.ends\nXM1 X Y X X sg13_hv_pmos w=1u l=0.4u ng=1\n",
    ] {
        assert!(Subcircuit::parse(bad).is_err(), "{bad:?} was read");
    }
}

#[test]
fn spice_numbers() {
    assert_eq!(parse_value("150u").unwrap(), 150e-6);
    assert_eq!(parse_value("1.2meg").unwrap(), 1.2e6);
    assert_eq!(parse_value("1e-6").unwrap(), 1e-6);
    assert!(parse_value("abc").is_err());
    assert!(parse_value("nan").is_err());
    assert!(parse_value("").is_err());
}

#[test]
fn metal_current_limits_follow_the_process_table() {
    use mesquite::layout::current::{check, metal_ua};
    assert_eq!(metal_ua(1, 160).unwrap(), 360.0);
    assert_eq!(metal_ua(1, 360).unwrap(), 360.0);
    assert!((metal_ua(1, 1000).unwrap() - 1000.0).abs() < 1e-9);
    assert_eq!(metal_ua(2, 300).unwrap(), 600.0);
    assert!((metal_ua(2, 1200).unwrap() - 2400.0).abs() < 1e-9);
    assert!(metal_ua(6, 1000).is_err());
    assert!((mesquite::layout::current::topmetal1_ua(2000) - 30_000.0).abs() < 1e-9);
    check("edge", 360.0, 360.0).unwrap();
    assert!(check("edge", 360.5, 360.0).is_err());
}

#[test]
fn latch_up_reach_is_half_the_shorter_side() {
    use mesquite::layout::gds::Rect;
    use mesquite::layout::mos::farthest_from_ring;
    assert_eq!(farthest_from_ring(&Rect::new(0, 0, 50_000, 30_000)), 15_000);
    assert_eq!(farthest_from_ring(&Rect::new(0, 0, 30_000, 50_000)), 15_000);
}

#[test]
fn enclosure_needs_the_margin_on_every_side() {
    use mesquite::layout::gds::Rect;
    let inner = Rect::new(0, 0, 1000, 1000);
    assert!(Rect::new(-620, -620, 1620, 1620).encloses(&inner, 620));
    assert!(!Rect::new(-615, -620, 1620, 1620).encloses(&inner, 620));
    assert!(!Rect::new(-620, -620, 1620, 1615).encloses(&inner, 620));
}
