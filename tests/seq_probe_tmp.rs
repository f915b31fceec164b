use std::path::PathBuf;
use keslice::char::*;

#[test]
fn probe() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap());
    let corner = corners(&root.join("signoff/ke12.limits.toml")).unwrap().remove(0);
    let mut flop = seq::flops().remove(0);
    let only: Vec<String> = std::env::var("ONLY").unwrap_or_default().split(',').map(|s| s.to_string()).collect();
    flop.clock_slews = vec![0.01, 0.05, 0.2]; flop.loads = vec![0.001, 0.005, 0.02];
    let cards = models::section_cards(&pdk, &corner).unwrap();
    let netlist = std::path::absolute(root.join("build/extracted/ke12_dff_1.spice")).unwrap();
    let ports = deck::subckt_ports(&netlist, "ke12_dff_1").unwrap();
    let sessions = seq::sessions(&flop, &corner, &cards, &netlist, &ports, &PathBuf::from("/tmp/seqtry")).unwrap();
    let sessions: Vec<_> = sessions.into_iter().filter(|s| only.iter().any(|o| s.name.contains(&format!("/{}/", o)))).collect();
    let t = std::time::Instant::now();
    let values = run::run_all(&sessions, 8);
    println!("{:?}", t.elapsed());
    match values { Ok(v) => for (s, v) in sessions.iter().zip(v) { println!("{}: {:?}", s.name, v.iter().take(40).collect::<Vec<_>>()); }, Err(e) => println!("ERR {}", e) }
}
