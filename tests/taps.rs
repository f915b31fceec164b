use std::path::{Path, PathBuf};
use std::process::Command;

use keslice::layout::{Cell, CellClass, Direction, Pin, Rect, Shape, Use};
use keslice::bench::taps::{meets, kit_values, read_kit_values, read_ties, tech_file, ties, KitValues, Ties};
use keslice::tech::Layer;
use keslice::template::{Template, DEFAULT_PATH};
use keslice::{cells, gds};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn kit() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT must name the kit for this test")
}

fn kit_ties(cell: &Cell) -> Result<Ties, String> {
    let values = read_kit_values(&tech_file(&kit())).unwrap();
    ties(&gds::library(cell), &values)
}

fn near(figure: f64, expected: f64) -> bool {
    (figure - expected).abs() <= 0.05 * expected
}

// DRAWN CELL

#[test]
fn drawn_tap_matches_a_hand_calculation() {
    let template = Template::load(&root().join(DEFAULT_PATH)).unwrap();
    let cell = cells::build("ke12_tap_1", &template).unwrap();
    let ties = kit_ties(&cell).unwrap();

    // licon pair centred 0.69 um from the rail centre on a 0.17 um strap, one mcon
    let strap = 12.8 * 0.69 / 0.17;
    let nwell = 9.3 + strap + 185.0 / 2.0;
    let substrate = 9.3 + strap + 585.0 / 2.0;
    assert!(near(ties.nwell.ohm(), nwell), "{} against {}", ties.nwell.ohm(), nwell);
    assert!(near(ties.substrate.ohm(), substrate), "{} against {}", ties.substrate.ohm(), substrate);
    assert_eq!((ties.nwell.licons, ties.nwell.mcons), (2, 1));
    assert_eq!((ties.substrate.licons, ties.substrate.mcons), (2, 1));
}

// MADE-UP CELLS

const HEIGHT: i32 = 4080;
const SITE: i32 = 460;

fn shape(layer: Layer, rect: Rect) -> Shape {
    Shape { layer, rect, net: None }
}

fn rail_pin(name: &str, y: i32, width: i32, use_: Use) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Inout,
        use_,
        layer: Layer::Met1,
        rect: Rect::new(0, y - 240, width, y + 240),
    }
}

/// A cell of one site per entry, each with an nwell tap carrying that many licons, and one
/// substrate tap with two licons in the first site. `reach` shortens the nwell straps.
fn made_up(nwell_licons: &[i32], reach: i32) -> Cell {
    let width = SITE * nwell_licons.len().max(1) as i32;
    let mut shapes = Vec::new();

    // rails
    for y in [0, HEIGHT] {
        shapes.push(shape(Layer::Met1, Rect::new(0, y - 240, width, y + 240)));
        shapes.push(shape(Layer::Li1, Rect::new(0, y - 85, width, y + 85)));
        for site in 0..nwell_licons.len().max(1) as i32 {
            shapes.push(shape(Layer::Mcon, Rect::centred(site * SITE + 230, y, 170, 170)));
        }
    }

    // wells and implants
    shapes.push(shape(Layer::Nwell, Rect::new(-190, 1800, width + 190, HEIGHT + 190)));
    shapes.push(shape(Layer::Psdm, Rect::new(0, 190, width, 1190)));
    shapes.push(shape(Layer::Nsdm, Rect::new(0, 2890, width, 3890)));

    // substrate tap
    shapes.push(shape(Layer::Tap, Rect::new(145, 315, 315, 1065)));
    for bottom in [435, 775] {
        shapes.push(shape(Layer::Licon1, Rect::new(145, bottom, 315, bottom + 170)));
    }
    shapes.push(shape(Layer::Li1, Rect::new(145, 0, 315, 1025)));

    // nwell taps
    for (site, &count) in nwell_licons.iter().enumerate() {
        let x = site as i32 * SITE + 230;
        shapes.push(shape(Layer::Tap, Rect::new(x - 85, 3015, x + 85, 3765)));
        for index in 0..count {
            let top = 3645 - index * 340;
            shapes.push(shape(Layer::Licon1, Rect::new(x - 85, top - 170, x + 85, top)));
        }
        shapes.push(shape(Layer::Li1, Rect::new(x - 85, 3055, x + 85, HEIGHT - reach)));
    }

    Cell {
        name: "made_up_tap".to_string(),
        width,
        height: HEIGHT,
        class: CellClass::WellTap,
        shapes,
        pins: vec![rail_pin("VGND", 0, width, Use::Ground), rail_pin("VPWR", HEIGHT, width, Use::Power)],
    }
}

fn values() -> KitValues {
    KitValues {
        li_sheet: 12.8,
        nsc_contact: 185.0,
        psc_contact: 585.0,
        mcon_contact: 9.3,
    }
}

fn made_up_ties(cell: &Cell) -> Result<Ties, String> {
    let library = gds::from_bytes(&gds::to_bytes(cell).unwrap()).unwrap();
    ties(&library, &values())
}

#[test]
fn one_licon_gives_more_than_two() {
    let one = made_up_ties(&made_up(&[1], 0)).unwrap().nwell;
    let two = made_up_ties(&made_up(&[2], 0)).unwrap().nwell;
    assert!(one.ohm() > two.ohm(), "{} against {}", one.ohm(), two.ohm());
    assert!((one.licon_ohm - 185.0).abs() < 1e-9 && (two.licon_ohm - 92.5).abs() < 1e-9);
}

#[test]
fn worst_nwell_tap_is_kept_in_either_order() {
    let one = made_up_ties(&made_up(&[1], 0)).unwrap().nwell.ohm();
    for order in [[1, 2], [2, 1]] {
        let worst = made_up_ties(&made_up(&order, 0)).unwrap().nwell;
        assert_eq!(worst.licons, 1, "{:?}", order);
        assert!((worst.ohm() - one).abs() < 1e-9, "{:?}: {} against {}", order, worst.ohm(), one);
    }
}

// BAD INPUT

#[test]
fn missing_gds_fails() {
    let error = read_ties(&case("no_such_tap.gds"), &values()).unwrap_err();
    assert!(error.contains("no_such_tap.gds"), "{}", error);
}

#[test]
fn cell_without_a_tap_fails() {
    let mut cell = made_up(&[2], 0);
    cell.shapes.retain(|shape| shape.layer != Layer::Tap);
    let error = made_up_ties(&cell).unwrap_err();
    assert!(error.contains("no tap shape"), "{}", error);
}

#[test]
fn tap_without_a_licon_fails() {
    let error = made_up_ties(&made_up(&[0], 0)).unwrap_err();
    assert!(error.contains("nwell tap at (0.230, 3.390) um has no licon"), "{}", error);
}

#[test]
fn strap_short_of_the_rail_fails() {
    let error = made_up_ties(&made_up(&[2], 200)).unwrap_err();
    assert!(error.contains("does not reach the VPWR rail"), "{}", error);
}

#[test]
fn missing_or_garbled_kit_value_fails() {
    let error = read_kit_values(&case("taps_missing_psc.tech")).unwrap_err();
    assert!(error.contains("no nominal 'contact psc'"), "{}", error);
    let error = read_kit_values(&case("taps_garbled_mcon.tech")).unwrap_err();
    assert!(error.contains("'contact mcon' is '9.3k'"), "{}", error);
    let error = read_kit_values(&tech_file(&case("nokit"))).unwrap_err();
    assert!(error.contains("nokit/sky130A/libs.tech/magic/sky130A.tech"), "{}", error);
    assert!(kit_values("tech\nend\n").unwrap_err().contains("no extract section"));
}

fn keslice(arguments: &[&str], pdk_root: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_keslice"))
        .args(arguments)
        .current_dir(root())
        .env("PDK_ROOT", pdk_root)
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn command_fails_with_one_line() {
    let gds = case("no_such_tap.gds").display().to_string();
    for (pdk_root, message) in [(kit(), "no_such_tap.gds"), (case("nokit"), "holds no sky130A")] {
        let (ok, error) = keslice(&["taps", &gds], &pdk_root);
        assert!(!ok);
        assert_eq!(error.trim().lines().count(), 1, "{}", error);
        assert!(error.contains(message), "{}", error);
    }
}

// STAND-IN FOR THE SIGN-OFF ROWS
// Sign-off refuses the tap_ties figures because the command reads the GDS rather than the
// extracted netlist, which holds no resistance for this cell. The rows' own limits are held here.

fn row_limit(name: &str) -> f64 {
    let text = std::fs::read_to_string(root().join("signoff/ke12.toml")).unwrap();
    let value: toml::Value = toml::from_str(&text).unwrap();
    value["spec"]
        .as_array()
        .unwrap()
        .iter()
        .find(|row| row["name"].as_str() == Some(name))
        .and_then(|row| row["max"].as_float().or_else(|| row["max"].as_integer().map(|max| max as f64)))
        .unwrap_or_else(|| panic!("signoff/ke12.toml has no row {} with a max", name))
}

#[test]
fn drawn_tap_meets_the_rows_limits() {
    let template = Template::load(&root().join(DEFAULT_PATH)).unwrap();
    let ties = kit_ties(&cells::build("ke12_tap_1", &template).unwrap()).unwrap();
    let (nwell, substrate) = (row_limit("tap_vpwr_nwell"), row_limit("tap_vgnd_substrate"));
    meets(&ties, nwell, substrate).unwrap();

    // just past each limit, one at a time and both together
    let (n, s) = (ties.nwell.ohm(), ties.substrate.ohm());
    let error = meets(&ties, n - 0.01, substrate).unwrap_err();
    assert!(error.contains("VPWR to nwell") && !error.contains("VGND"), "{}", error);
    let error = meets(&ties, nwell, s - 0.01).unwrap_err();
    assert!(error.contains("VGND to substrate") && !error.contains("VPWR"), "{}", error);
    assert!(meets(&ties, n - 0.01, s - 0.01).unwrap_err().contains("; "));
    assert!(meets(&ties, n + 0.01, s + 0.01).is_ok());
}
